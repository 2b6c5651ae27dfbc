SIGIL 128-cycle conversion from PD release
.include ../circuit/sigil.spice

.param dc=0.5p
.param basecode=0
.param refcode=100
.param osrcode=0
.param tpd=2u
.param tstop=137u

.include converter.inc

.include trim.inc

* At reltol = 2e-3 every count and clock-integrity figure of the rows held at the four corners,
* the peak excursion moved by at most 10 mV and the current by 0.4 uA, in about 0.7 of the time.
* D, CH and the strobe are held nodes, which a long step does not flip.
.options reltol=2e-3
.tran 20n {tstop}

.control
set wr_singlescale
set wr_vecnames
save time v(xdut.out) v(xdut.sum) i(vavdd) i(vdrvh) i(vsense1) i(vsense2) v(xdut.p2) v(xdut.d) v(xdut.stb) v(xdut.ch) v(eoc) v(xdut.rst) v(xdut.d) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(dout16)
run
wrdata conv_analog.txt v(xdut.out) v(xdut.sum) i(vavdd) i(vdrvh) i(vsense1) i(vsense2) v(xdut.p2) v(xdut.d) v(xdut.stb) v(xdut.ch)
linearize v(eoc) v(xdut.rst) v(xdut.d) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(dout16)
wrdata conv_logic.txt v(eoc) v(xdut.rst) v(xdut.d) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(dout16)
.endc
.include cpu.inc
.end
