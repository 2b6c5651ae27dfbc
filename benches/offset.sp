SIGIL residual offset of the chopped integrator
.include ../circuit/sigil.spice

* Drives at rest: both drive levels at VCM, so every plate driver holds its plate there, no
* plate moves and only offset integrates.
* OUT drifts over 16 cycles (an even number, so both chopper states count alike). A 10 mV step
* in series with INP then integrates for four more cycles through the same input and feedback
* capacitance, which refers the drift to the OTA input. With 1 mV and two cycles, what was left
* of the chopped offset between the two chopper states swamped the calibration.
.param dc=0
.param refcode=100
.param basecode=0
.param vdrvh={vcm}
.param vdrvl={vcm}
.param vtest=10m
.param chop=1
.param tperiod=976.6n
.param thigh=488.3n
.param treset={tperiod+3n}
.param tfirst={tperiod+450n}
.param tlast={17*tperiod+450n}
.param tcal={17*tperiod+460n}
.param tcalfirst={18*tperiod+450n}
.param tcallast={22*tperiod+450n}

.include integrator.inc

* Only the first of several .meas results reaches .control as a vector, so the times come
* across as .csparam and the measures are taken in .control.
.csparam tfirst={tfirst}
.csparam tlast={tlast}
.csparam tcalfirst={tcalfirst}
.csparam tcallast={tcallast}
.tran 20n {tcallast+20n}

.control
save v(out)
run
meas tran ofirst find v(out) at=$&tfirst
meas tran olast find v(out) at=$&tlast
meas tran cfirst find v(out) at=$&tcalfirst
meas tran clast find v(out) at=$&tcallast
let drift = (olast - ofirst) / 16
let gain = ((clast - cfirst) / 4 - drift) / 10e-3
let offset = 1e6 * drift / gain
let drift_uv = 1e6 * drift
echo "drift_uv = $&drift_uv"
echo "offset_uv = $&offset"
.endc
.end
