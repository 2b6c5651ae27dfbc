SIGIL charge of each reference and baseline bit
.include ../circuit/sigil.spice

* One integration from reset with D = 0 and no sensor imbalance, for each bit alone.
* The step of OUT, less the step with every bit off, is that bit's charge over Cf.
.param dc=0
.param refcode=0
.param basecode=0
.param rest=0
.param vdrvh={rest > 0.5 ? vcm : vdd}
.param vdrvl={rest > 0.5 ? vcm : 0}
.param vtest={rest > 0.5 ? 20m : 0}
.param chop=1
.param tperiod=976.6n
.param thigh=488.3n
.param treset={2*tperiod+3n}
.param tbefore={2*tperiod+450n}
.param tafter={3*tperiod+450n}

* Input node capacitance in P2
* Drives at rest at VCM, so no plate moves. Once INP steps by vtest, every P2 carries the input
* node's capacitance times vtest onto Cf. Two cycles before the step give the drift to subtract.
.param tcal={5*tperiod+460n}
.param tdrift={3*tperiod+450n}
.param tstep={5*tperiod+450n}
.param tfirst={6*tperiod+450n}
.param tlast={8*tperiod+450n}
.param tcin={8*tperiod+470n}

.include integrator.inc

* A bit of 20 fF moves OUT by 1.3 mV, and at the default reltol of 1e-3 the solver's own error
* on OUT reached 0.1 mV (8 % of bit 0).
.options reltol=1e-4

* Only the first of several .meas results reaches .control as a vector, so the times come
* across as .csparam and the measures are taken in .control.
.csparam tbefore={tbefore}
.csparam tafter={tafter}
.csparam tdrift={tdrift}
.csparam tstep={tstep}
.csparam tfirst={tfirst}
.csparam tlast={tlast}
.csparam tcin={tcin}
.tran 20n {tafter+20n}

.control
* Vectors belong to the plot of each run, so loop state is kept in variables.
save v(out)
run
meas tran out_before find v(out) at=$&tbefore
meas tran out_after find v(out) at=$&tafter
let zero = out_after - out_before
set zero = $&zero
set tcin = $&tcin
set tdrift = $&tdrift
set tstep = $&tstep
set tfirst = $&tfirst
set tlast = $&tlast

* BITS ALONE
set bit = 0
repeat 8
  let code = 2^$bit
  set code = $&code
  alterparam refcode = $code
  alterparam basecode = 0
  reset
  run
  meas tran out_before find v(out) at=$&tbefore
  meas tran out_after find v(out) at=$&tafter
  let step = 1000 * (out_after - out_before - $zero)
  echo "ref_step_mv_$bit = $&step"
  alterparam refcode = 0
  alterparam basecode = $code
  reset
  run
  meas tran out_before find v(out) at=$&tbefore
  meas tran out_after find v(out) at=$&tafter
  let step = 1000 * (out_after - out_before - $zero)
  echo "base_step_mv_$bit = $&step"
  let next = $bit + 1
  set bit = $&next
end

* INPUT NODE AT REF = 100, BASE = 0 AND 255
alterparam rest = 1
alterparam refcode = 100
foreach base 0 255
  alterparam basecode = $base
  reset
  tran 20n $tcin
  meas tran out_drift find v(out) at=$tdrift
  meas tran out_step find v(out) at=$tstep
  meas tran out_first find v(out) at=$tfirst
  meas tran out_last find v(out) at=$tlast
  let drift = (out_step - out_drift) / 2
  let gain = ((out_last - out_first) / 2 - drift) / 20e-3
  echo "input_gain_base$base = $&gain"
end
.endc
.end
