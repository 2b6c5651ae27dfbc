SIGIL loop sign, first 16 cycles at dC = +0.5 pF
.include ../circuit/sigil.spice

.param dc=0.5p
.param basecode=0
.param refcode=100
.param osrcode=0
.param tpd=2u
.param tstop=27u

.include converter.inc

* TIMESTEP CONTROL
* chgtol is cut from 1e-14 to 1e-16 C so that the truncation-error check sees the few fC on a logic node. With
* the default, ngspice crossed a whole chain of gates in one step of up to 12 ns, and latches (the comparator,
* its set-reset latch, the clock generator's flops) came out of such a step in their other state.
.option chgtol=1e-16

.tran 20n {tstop}

.control
set wr_singlescale
set wr_vecnames
save time v(xdut.out) v(clk) v(xdut.d) v(xdut.rst) v(xdut.ch) v(xdut.chb) v(xdut.stb)
run
wrdata loop.txt v(xdut.out) v(clk) v(xdut.d) v(xdut.rst) v(xdut.ch) v(xdut.chb) v(xdut.stb)
.endc
.end
