SIGIL 128-cycle conversion from PD release
.include ../circuit/sigil.spice

.param dc=0.5p
.param basecode=0
.param refcode=100
.param osrcode=0
.param tpd=2u
.param tstop=137u

.include converter.inc

* GAIN-TRIM CALIBRATION
* A copy of the 128-unit reference group, ramped 1 V in 10 ns: its current gives the unit
* capacitance at this corner, and the code nearest 2.00 pF is chosen from it.
VCAL cal_in 0 pwl(0 0 10n 0 20n 1)
XCAL cal_in cal_top sigil_cref128
VCALM cal_top 0 0

.tran 20n {tstop}

.control
set wr_singlescale
set wr_vecnames
save i(vcalm)
tran 0.1n 18n
meas tran ical avg i(vcalm) from=12n to=18n
let cunit = abs(ical) * 10e-9 / 128
let code = floor(2e-12 / cunit + 0.5)
echo "ref_code = $&code"
echo "cref_unit_ff = $&cunit" 
alterparam refcode = $&code
reset

save time v(xdut.out) v(xdut.sum) i(vavdd) v(eoc) v(xdut.rst) v(xdut.d) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(dout16)
run
wrdata conv_analog.txt v(xdut.out) v(xdut.sum) i(vavdd)
linearize v(eoc) v(xdut.rst) v(xdut.d) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(dout16)
wrdata conv_logic.txt v(eoc) v(xdut.rst) v(xdut.d) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(dout16)
.endc
.end
