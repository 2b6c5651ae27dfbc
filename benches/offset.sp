SIGIL residual offset of the chopped integrator
.include ../circuit/sigil.spice

* Drives at rest: both drive levels at ground, so no plate moves and only offset integrates.
* The drift of OUT over 16 cycles is referred to the OTA input by a second run with a known
* 1 mV in series with INP, which goes through the same input and feedback capacitance.
.param dc=0
.param refcode=100
.param basecode=0
.param vdrvh=0
.param vtest=0
.param chop=1
.param tperiod=976.6n
.param thigh=488.3n
.param treset={2*tperiod+3n}
.param tfirst={3*tperiod+450n}
.param tlast={19*tperiod+450n}

.include integrator.inc

.tran 2n {tlast+20n}
.meas tran out_first find v(out) at={tfirst}
.meas tran out_last find v(out) at={tlast}

.control
save v(out)
run
let drift0 = out_last - out_first
set drift0 = $&drift0
alterparam vtest = 1m
reset
run
let drift1 = out_last - out_first
let offset = 1000 * $drift0 / (drift1 - $drift0)
let drift_mv = 1000 * $drift0
echo "drift_mv = $&drift_mv"
echo "offset_uv = $&offset"
.endc
.end
