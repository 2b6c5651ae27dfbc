SIGIL residual offset of the chopped integrator
.include ../circuit/sigil.spice

* The integrator runs as in a conversion, with the drive levels at AVDD and AVSS, but no plate
* moves: the sensor's far plates sit on a quiet level of the bench (C1 and C2 still load CSC) and
* both arrays are parked, so D steers no charge and only offset integrates. With both drive levels
* at VCM, the plate drivers' n sides were off at ss_cold and a plate driven low floated, and the
* charge that followed D read as offset. The run starts from the operating point in reset and
* leaves reset at once. OUT drifts over one chopper period on each side of VCM, since D still
* sets the side and the drift differs between them. The step of CHOLD that moves OUT from one
* side to the other is a known charge on the sensor's common pin, taken into the input node in
* one P2, and gives the charge that moves OUT by one volt. The drift's charge per cycle is
* referred to the OTA input through the input node's capacitance: the bench sensor and pad and
* every array unit at this corner's value. Wiring and switch junctions are left out, so the
* figure reads a few per cent high.
.param dc=0
.param refcode=0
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
VDRVH vdrvh_src 0 {vdd}
VDRVL vdrvl_src 0 0

* SENSOR HELD
VFAR far 0 {vcm}
C1 far csc {5p+dc}
C2 far csc {5p-dc}
CP1 cs1 0 0.5p
CP2 cs2 0 0.5p
CPC csc 0 0.5p

* DECISION HOLD AND CALIBRATION CHARGE
* 0.56 V on 1 pF in the first P2 lifts OUT about 20 mV above VCM, so D = 0, and the step of 1.12 V
* in the fourth P2 takes it as far below, so D = 1. Each step comes 150 ns into a P2, while the
* input node is on SUM, so the second one puts chold x vstep into the integrator in that cycle
* alone: about 40 mV on OUT, against a drift of microvolts, which calibrates the charge per volt
* to well under 1 %.
VHOLD hold_src 0 pwl(0 0 {thigh+150n} 0 {thigh+160n} {-vstep/2} {3*tperiod+thigh+150n} {-vstep/2}
+ {3*tperiod+thigh+160n} {vstep/2})
CHOLD hold_src csc {chold}

* The trim is calibrated and printed for the model, but the reference stays parked.
.include calibration.inc

* Only the first of several .meas results reaches .control as a vector, so the times come
* across as .csparam and the measures are taken in .control.
.csparam tfirst={tfirst}
.csparam tdrift0={tdrift0}
.csparam tdrift1={tdrift1}
.csparam tlast={tlast}
.csparam qstep={chold*vstep}
.csparam vcmlevel={vcm}
* The drift is a few fC a cycle on an input node near 0.9 V, and at the default reltol of 1e-3 the
* solver's error moved mismatch samples by up to 200 uV. At 1e-4, 8 samples at ff_hot lay within
* 1.3 uV of reltol = 1e-4 with chgtol = 1e-16 C, where 2e-4 moved three of them by 14 to 40 uV; it
* takes about a tenth longer than 2e-4.
.options reltol=1e-4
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
.include cpu.inc
.end
