# Design notes

Each failure met while building the first cut, with its cause and the fix. Figures name the
bench and corner that showed them; all are schematic simulations.

## Bias

- **Second stable state.** With PMOS cascodes, gated from the self-biased VBPC, inside the
  beta-multiplier loop, the loop also rested at a few tens of nA (VBN at 0.45 V, tt). The P
  cascode was taken out of the loop; the P diode now runs without one and the P units read
  about 2.5 % low in the OTA.
- **Weak start-up kick.** Pulling VBP into VBNC while the P cascodes were off deadlocked the
  loop, and driving VBN from AVDD stalled at ss_cold (3.4 us, VBN stuck near 0.6 V). The kick
  is now an lvt nfet that draws from VBP through the P diode into VBN (1.35 us at ss_cold).
- **Narrow replicas.** Quarter-current replicas 1 to 2 um wide missed the unit current by
  -13 % (n) and +36 % (p), and by up to -27 % at ss_cold. They are now four unit devices in
  series.
- **Trapezoidal ringing in the start-up bench.** On the 1 ms ramp the probe currents
  alternated by about 2 % from step to step, which read as a false 10 us at ss_cold. The
  bench integrates with Gear.

## Comparator and clock generator

- **Comparator memory.** 1 mV decisions followed the previous decision, because the SR
  latch's NAND gates loaded the regenerating nodes with a state-dependent capacitance. Each
  latch output now has a two-inverter buffer.
- **Comparator kickback.** With a strong tail (W = 4, L = 0.15) the decision was over in
  under 1 ns, before the gate kickback through the source impedance had settled, and 1 mV
  decisions came out wrong. The tail is now W = 1, L = 0.5 (about 2 ns of integration).
- **PMOS leakage at ff_hot.** An off pfet_01v8 at L = 0.15 leaks about 224 nA per um at
  ff_hot (8 nA at L = 0.18, 0.04 nA at L = 0.25). With EN low the clock generator drew 5.4 uA
  and the comparator 2.5 uA, which alone breaks the 5 uA power-down limit. Every PMOS in
  logic on AVDD is now at L = 0.25 or longer; the clock generator with EN low draws 9 nA at
  ff_hot (clkgen block bench).
- **Reset-strobe race.** The flop that samples RST at the start of P2 let an RST edge just
  after CLK rose leak through at ss_cold. Its slave stage is clocked from P2E, so the early
  delay separates the two.
- **Chopper divider skipped a toggle at ff_hot.** Master and slave were both clocked from
  P1. The slave is now clocked from P1E, so CH toggles as P1E rises, inside P1.
- **Boost pulse spread.** A falling RC ramp gave 103 ns at ff_hot and 183 ns at ss_cold. A
  rising ramp that is not cleared between pulses gives 102 to 140 ns. Note that the width
  then depends on the length of P1, so on the 1.024 MHz clock.

## Converter

- **Simulation time.** ngspice cuts its truncation-error tolerance trtol from 7 to 1 wherever
  XSPICE devices are present (here the controller's bridges), so a 20 us stretch of the
  converter took 132 s on one thread. The option xtrtol=7 restores the usual timestep
  control for the analog part: 45 s for the same stretch.
