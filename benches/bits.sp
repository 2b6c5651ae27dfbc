SIGIL charge of each reference and baseline bit
.include ../circuit/sigil.spice

* One integration from reset with D = 0 and no sensor imbalance, for each bit alone.
* The step of OUT, less the step with every bit off, is that bit's charge over Cf.
* Each run takes one pair of bits (pair 0 is bits 0 and 1, pair 3 bits 6 and 7), so the rows'
* four runs go side by side; each run measures its own zero step.
* The run starts from the operating point in reset, so one reset cycle is enough. The first cycle
* after RST is released has no strobe, so D is still 0 when it integrates.
.param dc=0
.param refcode=0
.param basecode=0
.param pair=0
.param vdrvh={vdd}
.param vdrvl=0
.param tperiod=976.6n
.param thigh=488.3n
.param treset={tperiod+3n}
.param tbefore={tperiod+450n}
.param tafter={2*tperiod+450n}

.include integrator.inc
.include sensor.inc

VDRVH vdrvh_src 0 {vdrvh}
VDRVL vdrvl_src 0 {vdrvl}
VCLK clk_src 0 pulse(0 {dvdd} 0 2n 2n {thigh-2n} {tperiod})

* A bit of 20 fF moves OUT by 1.3 mV, and at the default reltol of 1e-3 the solver's own error
* on OUT reached 0.1 mV (8 % of bit 0).
.options reltol=1e-4

* Only the first of several .meas results reaches .control as a vector, so the times come
* across as .csparam and the measures are taken in .control.
.csparam tbefore={tbefore}
.csparam tafter={tafter}
.csparam firstbit={2*pair}
.tran 20n {tafter+20n}

.control
* Vectors belong to the plot of each run, so loop state is kept in variables.
save v(out)
run
meas tran out_before find v(out) at=$&tbefore
meas tran out_after find v(out) at=$&tafter
let zero = out_after - out_before
set zero = $&zero

let first = firstbit
echo "bits_first = $&first"
set bit = $&first
repeat 2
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

.endc
.include cpu.inc
.end
