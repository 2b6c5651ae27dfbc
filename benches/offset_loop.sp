SIGIL residual offset of the chopped integrator with the loop converting at dC = 0
.include ../circuit/sigil.spice

* The integrator runs with its comparator at the working drive levels, the sensor driven and the
* reference at the trimmed code, and D from the comparator steers the reference as in a
* conversion. At dC = 0 the loop settles to D = 1, 0, 1, 0 in step with CH, so every charge that
* does not cancel between a packet and the reversed one, or between the two chopper states,
* drifts OUT. The post takes the drift over a span of equal ones and zeros.
* Two runs: a known charge in the first P2 lifts OUT in one and lowers it in the other, so the
* span starts on either side of VCM and D meets CH in both pairings. The difference of OUT
* between the runs after that P2 gives the charge that moves OUT by one volt.
.param dc=0
.param refcode=100
.param basecode=0
.param side=1
.param tperiod=976.6n
.param thigh=488.3n
.param treset=3n
.param tstop={21*tperiod+thigh}
.param chold=1p
.param vkick={vdd}

.include integrator.inc
.include sensor.inc

VCLK clk_src 0 pulse(0 {dvdd} 0 2n 2n {thigh-2n} {tperiod})
VDRVH vdrvh_src 0 {vdd}
VDRVL vdrvl_src 0 0

* KNOWN CHARGE
* RST holds D at 0, so the first P2 lowers OUT by a whole packet, Cref x VDD. 1 pF stepped by
* VDD is half a packet at the trimmed code: side = 1 steps it down, which lifts OUT and leaves it
* half a packet below VCM, and side = -1 leaves it one and a half below. Either way the loop then
* swings OUT between about half a packet above and below VCM, as far from the comparator's
* threshold as it can be. The step comes 150 ns into the P2, while the input node is on SUM.
VKICK kick_src 0 pwl(0 0 {thigh+150n} 0 {thigh+160n} {-side*vkick})
CKICK kick_src csc {chold}

.include trim.inc

.csparam qkick={chold*vkick}
* The offset bench's tolerance. At the default tolerances, chgtol = 1e-16 C moved the figure at
* ff_hot by about 1 fC a cycle (55 uV at the input), as much as the charge it measures there.
.options reltol=1e-4
.tran 20n {tstop}

.control
set wr_singlescale
set wr_vecnames
save time v(out) v(d) v(stb) v(ch) v(p2) v(rst) v(clk)

* one run from each side of VCM
foreach start up down
  strcmp is_down $start down
  alterparam side = 1
  if $is_down = 0
    alterparam side = -1
  end
  reset
  run
  wrdata offset_loop_{$start}.txt v(out) v(d) v(stb) v(ch) v(p2) v(rst) v(clk)
end

* The input node's capacitance, as the offset bench takes it: the bench sensor and pad and every
* array unit at this corner's value, without wiring, switch junctions or the known charge's 1 pF.
let cinput_pf = 10.5 + 255 * 1.5 * $cref_unit * 1e-3
let qkick_pc = 1e12 * qkick
echo "cinput_pf = $&cinput_pf"
echo "qkick_pc = $&qkick_pc"
.endc
.include cpu.inc
.end
