SIGIL loop sign, first 16 cycles at dC = +0.5 pF
.include ../circuit/sigil.spice

.param dc=0.5p
.param basecode=0
.param refcode=100
.param osrcode=0
.param tpd=2u
.param tstop=27u

.include converter.inc

.tran 20n {tstop}

.control
set wr_singlescale
set wr_vecnames
save time v(xdut.out) v(clk) v(xdut.d) v(xdut.rst) v(xdut.ch) v(xdut.chb) v(xdut.stb)
run
wrdata loop.txt v(xdut.out) v(clk) v(xdut.d) v(xdut.rst) v(xdut.ch) v(xdut.chb) v(xdut.stb)
.endc
.include cpu.inc
.end
