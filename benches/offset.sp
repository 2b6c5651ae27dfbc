SIGIL residual offset of the chopped integrator
.include ../circuit/sigil.spice

* Drives at rest: both drive levels at VCM, so every plate driver holds its plate there, no
* plate moves and only offset integrates. The run starts from the operating point in reset and
* leaves reset at once. OUT drifts over four cycles after the first, two chopper periods, so
* both chopper states count alike. Then CINJ, a bench capacitor on the sensor's common pin,
* takes a known charge into the input node in one more P2, which gives the charge that moves
* OUT by one volt. The drift's charge per cycle is referred to the OTA input through
* the input node's capacitance: the bench sensor and pad and every array unit at this corner's
* value. Wiring and switch junctions are left out, so the figure reads a few per cent high.
.param dc=0
.param refcode=100
.param basecode=0
.param tperiod=976.6n
.param thigh=488.3n
.param treset=3n
.param ndrift=4
.param ncal=1
.param tfirst={tperiod+450n}
.param tlast={tfirst+ndrift*tperiod}
.param tcallast={tlast+ncal*tperiod}
.param cinj=0.3p
.param vinj=0.5

.include integrator.inc

VCLK clk_src 0 pulse(0 {dvdd} 0 2n 2n {thigh-2n} {tperiod})
VDRVH vdrvh_src 0 {vcm}
VDRVL vdrvl_src 0 {vcm}

* CALIBRATION CHARGE
* Up 150 ns into each P2, while the input node is on SUM, and down 150 ns into the next P1,
* while it is on VCM: cinj x vinj per cycle into SUM, from the P2 after the last drift cycle.
VINJ inj_src 0 pulse(0 {vinj} {tlast-450n+thigh+150n} 5n 5n {tperiod-thigh-5n} {tperiod})
CINJ inj_src csc {cinj}

.include trim.inc

* Only the first of several .meas results reaches .control as a vector, so the times come
* across as .csparam and the measures are taken in .control.
.csparam tfirst={tfirst}
.csparam tlast={tlast}
.csparam tcallast={tcallast}
.csparam ndrift={ndrift}
.csparam ncal={ncal}
.csparam qinj={cinj*vinj}
.tran 20n {tcallast+20n}

.control
save v(out) i(vproben)
run
meas tran ofirst find v(out) at=$&tfirst
meas tran olast find v(out) at=$&tlast
meas tran clast find v(out) at=$&tcallast
meas tran ibias avg i(vproben) from=$&tfirst to=$&tlast
let drift = (olast - ofirst) / ndrift
let volts_per_coulomb = ((clast - olast) / ncal - drift) / qinj
let charge = drift / volts_per_coulomb
let cinput = 10.5e-12 + 255 * 1.5 * $cref_unit * 1e-15
let offset = -1e6 * charge / cinput
let drift_uv = 1e6 * drift
let charge_fc = 1e15 * charge
let cf_pf = -1e12 / volts_per_coulomb
let cinput_pf = 1e12 * cinput
let ibias_ua = abs(ibias) * 1e6
echo "drift_uv = $&drift_uv"
echo "charge_fc = $&charge_fc"
echo "cf_pf = $&cf_pf"
echo "cinput_pf = $&cinput_pf"
echo "ibias_ua = $&ibias_ua"
echo "offset_uv = $&offset"
.endc
.end
