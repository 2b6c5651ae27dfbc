SIGIL integrator settling of the full-scale packet
.include ../circuit/sigil.spice

* dC = +0.8 pF with D = 0 from reset: (1.6 + 2.0) pF x VDRV in one packet.
* P2 is stretched to 2.5 us so the final value is settled far below 0.1 %.
.param dc=0.8p
.param refcode=100
.param basecode=0
.param vdrvh={vdd}
.param vdrvl=0
.param vtest=0
.param tcal=1
.param chop=1
.param tperiod=3u
.param thigh=488.3n
.param treset={tperiod+3n}

.include integrator.inc

* GAIN-TRIM CALIBRATION
* A copy of the 128-unit reference group, ramped 1 V in 10 ns: its current gives the unit
* capacitance at this corner, and the code nearest 2.00 pF is chosen from it.
VCAL cal_in 0 pwl(0 0 10n 0 20n 1)
XCAL cal_in cal_top sigil_cref128
VCALM cal_top 0 0

.tran 2n 6.2u

.control
set wr_singlescale
set wr_vecnames
save i(vcalm)
tran 0.1n 18n
meas tran ical avg i(vcalm) from=12n to=18n
let cunit = abs(ical) * 10e-9 / 128
let code = floor(2e-12 / cunit + 0.5)
echo "ref_code = $&code"
alterparam refcode = $&code
reset

save time v(out) v(sum) v(p2) v(p2e) v(rst)
run
wrdata settle.txt v(out) v(sum) v(p2) v(p2e) v(rst)
.endc
.end
