SIGIL residual offset of the chopped integrator
.include ../circuit/sigil.spice

* Drives at rest: both drive levels at VCM, so every plate driver holds its plate there, no
* plate moves and only offset integrates. The run starts from the operating point in reset and
* leaves reset at once. OUT drifts over one chopper period with D held at 0 and one with D held
* at 1, so both chopper states and both reference states count alike. The step of CHOLD that
* turns D from 0 to 1 is a known charge on the sensor's common pin, taken into the input node in
* one P2, and gives the charge that moves OUT by one volt. The drift's charge per cycle is
* referred to the OTA input through the input node's capacitance: the bench sensor and pad and
* every array unit at this corner's value. Wiring and switch junctions are left out, so the
* figure reads a few per cent high.
.param dc=0
.param refcode=100
.param basecode=0
.param tperiod=976.6n
.param thigh=488.3n
.param treset=3n
.param tfirst={tperiod+450n}
.param tdrift0={3*tperiod+450n}
.param tdrift1={4*tperiod+450n}
.param tlast={6*tperiod+450n}
.param chold=1p
.param vstep=1.12

.include integrator.inc

VCLK clk_src 0 pulse(0 {dvdd} 0 2n 2n {thigh-2n} {tperiod})
VDRVH vdrvh_src 0 {vcm}
VDRVL vdrvl_src 0 {vcm}

* DECISION HOLD AND CALIBRATION CHARGE
* A comparator that decides at random near VCM moves the reference drivers at random, and their
* small charge, which follows D, then reads as offset. 0.56 V on 1 pF in the first P2 lifts OUT
* about 20 mV above VCM, so D = 0, and the step of 1.12 V in the fourth P2 takes it as far below,
* so D = 1. Each step comes 150 ns into a P2, while the input node is on SUM, so the second one
* puts chold x vstep into the integrator in that cycle alone: about 40 mV on OUT, against a drift
* of microvolts, which calibrates the charge per volt to well under 1 %.
VHOLD hold_src 0 pwl(0 0 {thigh+150n} 0 {thigh+160n} {-vstep/2} {3*tperiod+thigh+150n} {-vstep/2}
+ {3*tperiod+thigh+160n} {vstep/2})
CHOLD hold_src csc {chold}

.include trim.inc

* Only the first of several .meas results reaches .control as a vector, so the times come
* across as .csparam and the measures are taken in .control.
.csparam tfirst={tfirst}
.csparam tdrift0={tdrift0}
.csparam tdrift1={tdrift1}
.csparam tlast={tlast}
.csparam qstep={chold*vstep}
.csparam vcmlevel={vcm}
.tran 20n {tlast+20n}

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vproben) v(ch) v(p2) v(rst)
run
wrdata offset_chop.txt v(ch) v(p2) v(rst)
meas tran ofirst find v(out) at=$&tfirst
meas tran odrift0 find v(out) at=$&tdrift0
meas tran odrift1 find v(out) at=$&tdrift1
meas tran olast find v(out) at=$&tlast
meas tran ibias avg i(vproben) from=$&tfirst to=$&tlast
let drift_d0 = (odrift0 - ofirst) / 2
let drift_d1 = (olast - odrift1) / 2
let drift = (drift_d0 + drift_d1) / 2
let volts_per_coulomb = ((odrift1 - odrift0) - drift) / qstep
let charge = drift / volts_per_coulomb
let cinput = 10.5e-12 + 255 * 1.5 * $cref_unit * 1e-15
let offset = -1e6 * charge / cinput
let drift_uv = 1e6 * drift
let drift_d0_uv = 1e6 * drift_d0
let drift_d1_uv = 1e6 * drift_d1
let out_d0_mv = 1e3 * (ofirst - vcmlevel)
let out_d1_mv = 1e3 * (odrift1 - vcmlevel)
let charge_fc = 1e15 * charge
let cf_pf = -1e12 / volts_per_coulomb
let cinput_pf = 1e12 * cinput
let ibias_ua = abs(ibias) * 1e6
echo "drift_uv = $&drift_uv"
echo "drift_d0_uv = $&drift_d0_uv"
echo "drift_d1_uv = $&drift_d1_uv"
echo "out_d0_mv = $&out_d0_mv"
echo "out_d1_mv = $&out_d1_mv"
echo "charge_fc = $&charge_fc"
echo "cf_pf = $&cf_pf"
echo "cinput_pf = $&cinput_pf"
echo "ibias_ua = $&ibias_ua"
echo "offset_uv = $&offset"
.endc
.end
