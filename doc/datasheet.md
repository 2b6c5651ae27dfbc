# SIGIL capacitance-to-digital converter

SIGIL is a chopper-stabilised, first-order incremental delta-sigma converter for a differential
capacitive sensor, built as a hard macro on the open SKY130 PDK for the always-on domain of a
microcontroller. The sensor (C1 = C0 + dC, C2 = C0 - dC, C0 = 5 pF) is driven in antiphase, and
its charge is balanced in a chopped switched-capacitor integrator against a trimmed 8-bit
reference array Cref. An 8-bit baseline array Cbase removes a fixed sensor imbalance. The
controller counts the comparator's ones over 128, 4096 or 65536 cycles of a 1.024 MHz clock,
so the result is

    DOUT = N (0.5 + (dC - Cbase / 2) / Cref)

with Cref = REF x 20 fF and Cbase = BASE x 10 fF at the typical corner. With Cref at 2 pF the
input range dC - Cbase / 2 = -0.8 to +0.8 pF is a ones density of 0.1 to 0.9, and one count is
Cref / N (15.6 fF at 128 cycles). Sensor and reference are driven from the same levels, so the
result is ratiometric to VDRVH - VDRVL.

```
 VDRVH VDRVL                          VCM (0.9 V)
    |    |                             |
 +--+----+---------+  SUM   +----------+---+  OUT   +----------------+
 |   sigil_swnet   |------->| INN          |------->| INN            |
 | sensor drivers  |        |  sigil_ota   |   VCM->| INP sigil_comp |--> D
 | input switches  |<--OUT--| folded casc. |        | StrongARM + SR |
 | Cref, Cbase     |        | 3 choppers   |        +-------+--------+
 | Cf 28 pF, reset |        | slew boost   |                | STB
 +--+---+---+------+        +---+------+---+                |
  CS1 CS2 CSC   ^ phases        |      | CH CHB BOOST       |
  (sensor)      |               |      |                   |
 +--------------+---------------+------+-------------------+-----+
 |  sigil_clkgen: non-overlapping phases, chopper, boost, strobe |
 +---------------------------------------------------------------+
 |  sigil_bias: beta multiplier with start-up and power-down     |
 +---------------------------------------------------------------+
 |  sigil_ctrl (SystemVerilog on DVDD): wake-up, 17-bit cycle    |
 |  and ones counters, EOC, DOUT[16:0]                           |
 +---------------------------------------------------------------+
```

Each cycle has two phases. In P1 (CLK high) the sensor's common electrode CSC is held at VCM and
the plates are set up. In P2 (CLK low) CSC is switched to the integrator's summing node and every
plate moves to its other level, so the charge (C1 - C2 - Cbase) VDRV - (2D - 1) Cref VDRV is
integrated on Cf. The comparator decides as P2 ends, and D = 1 adds reference charge that raises
OUT in the next cycle. The OTA's chopper changes state in every P1, and N is even, so the OTA
offset enters the count with both signs equally often.

## Pins

| Pin | Direction | Supply domain | Level | Function |
|---|---|---|---|---|
| AVDD, AVSS | supply | analog | 1.62 to 1.98 V | Analog supply of every transistor block |
| DVDD, DVSS | supply | always-on logic | at the AVDD level | Controller and its output buffers |
| VCM | input | AVDD | 0.9 V | Virtual-ground level, from a low-impedance source |
| VDRVH, VDRVL | input | drive | AVDD and AVSS | Drive levels of the sensor and both arrays, whose current is supplied externally |
| CS1, CS2 | output | drive | VDRVL to VDRVH | Outer plates of C1 and C2 |
| CSC | analog | AVDD | near VCM | Common electrode of the sensor |
| CLK | input | AVDD and DVDD | CMOS | 1.024 MHz conversion clock, 50 % duty cycle |
| PD | input | AVDD and DVDD | CMOS, active high | Asynchronous power-down and controller reset |
| OSR1, OSR0 | input | DVDD | CMOS | Cycles per conversion, through a two-flop synchroniser |
| REF7 to REF0 | input | AVDD | CMOS, static | Reference array code (gain trim) |
| BASE7 to BASE0 | input | AVDD | CMOS, static | Baseline array code |
| DOUT16 to DOUT0 | output | DVDD | CMOS | Ones count of the last conversion |
| EOC | output | DVDD | CMOS, active high | End of conversion, one CLK period wide |

CLK and PD drive gates on both supplies, so their high level must reach AVDD and DVDD. In
simulation the controller runs as RTL, DOUT leaves it through ideal level bridges and EOC through
a sky130_fd_sc_hd__buf_2, so the drive strength of DOUT is not characterised.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| AVDD | 1.62 | 1.8 | 1.98 | V |
| DVDD | | AVDD | | V |
| Junction temperature | -40 | 27 | 125 | C |
| VCM | | 0.9 | | V |
| CLK frequency | | 1.024 | | MHz |
| Sensor C0 | | 5 | | pF |
| dC - Cbase / 2, Cref at 2 pF | -0.8 | | 0.8 | pF |

The figures below were simulated with the sensor plus 0.5 pF of pad and trace on each of CS1, CS2
and CSC, VCM from 20 Ohm with 1 nF to ground, VDRVH and VDRVL from 5 Ohm, CLK from 200 Ohm with
2 ns edges, and PD from 1 kOhm.

**Power-up.** PD must be high while AVDD and DVDD rise, because PD is the controller's only
reset. With PD high every bias current is off, RST holds the integrator in reset, the clock
generator rests in P1 and DOUT reads 0. The CLK input may keep running in power-down, and no
internal node toggles.

**Gain trim.** Cref moves with the MIM capacitance across corners, so REF is a gain trim. The
benches choose the code whose array capacitance at the corner is nearest 2.00 pF (100 at tt,
85 at ss_cold and ss_hot, 119 at ff_hot in the CI run below). The offset figures are before any
trim.

## Timing

The controller acts on the rising edges of CLK and samples D on the falling edges. Edges are
counted from the fall of PD.

| Event | Timing |
|---|---|
| PD release synchronised | 2 CLK rising edges |
| Bias wait | 4 CLK periods |
| Reset cycle (counters cleared, Cf shorted, D forced to 0) | 1 CLK period |
| Integrator out of reset | 8th CLK rising edge after PD falls (7 to 8 periods) |
| First EOC after PD falls | rising edge N + 8 |
| Conversion period, back to back | N + 1 CLK periods (one reset cycle and N integration cycles) |
| EOC high | one CLK period, from a rising edge |
| DOUT valid | from the rising edge on which EOC rises until the next EOC rises (N + 1 periods) |
| OSR sampled | at the rising edge one period before EOC rises, or the 6th rising edge after PD falls, and used for the next conversion |
| PD high | asynchronous: EOC and DOUT clear, RST asserts at once |

| OSR1, OSR0 | N | First EOC after PD falls | Conversion period | Conversions per second | One count |
|---|---|---|---|---|---|
| 00 | 128 | 136 periods (132.8 us) | 129 periods (126.0 us) | 7938 | Cref / 128 (15.6 fF) |
| 01 | 4096 | 4104 periods (4.008 ms) | 4097 periods (4.001 ms) | 249.9 | Cref / 4096 (0.49 fF) |
| 10, 11 | 65536 | 65544 periods (64.01 ms) | 65537 periods (64.00 ms) | 15.6 | Cref / 65536 (30.5 aF) |

DOUT and EOC change on the same CLK edge, so DOUT should be read on the falling edge of EOC or
later. The count holds the decision that steered each integration cycle. The first cycle
therefore counts the reset value D = 0, and the decision taken as the last cycle ends steers no
charge and is not counted. Note that at tt, ss_cold and ss_hot the integrator leaves reset a few
tenths of a microsecond before the bias is within 1 % (see the wake-up rows below).

## Electrical characteristics

Unless noted, every figure comes from one whole `signoff run signoff/sigil.toml` made by the
project's CI on a clean clone of commit be4ffeb ("Model: linear settling kept when no packet
slews"). In that run the OTA core is the extracted layout in every bench and the other blocks
are schematics with junction areas and estimated wire loads, which signoff reports as "on the
schematic". Rows marked "core alone" come from signoff/sigil_ota.toml in the same CI run, on the
extracted core with kit capacitors around it. Rows marked "bench" are figures that the benches
print without a limit of their own. The model rows come from the behavioural model in the same
run, with parameters from block runs at each corner, and are estimates from .noise where they are
noise. The agreement row holds the model against transistor conversions at +-0.5 pF (in that run the
agree bench's own, which gave 96 and 32 at every corner). The controller rows come from the logic and flow benches of
the same run. The figures of the previous CI run (commit 8e7354c) are the same in every row that
both have. Since that run the simulations use ngspice's default chgtol in place of 1e-16 C; single
runs at the four corners moved the settling time by up to 20 ns and no count (design notes,
Simulation time, fourth round).

Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high), ss_hot (1.62 V, 125 C,
passives high), ff_hot (1.98 V, 125 C, passives low).

| Parameter | Condition | tt | ss_cold | ss_hot | ff_hot | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|---|
| Count, 128 cycles | dC = +0.5 pF | 96 | 96 | 96 | 96 | 94 to 98 | counts | CI, extracted core |
| Count, 128 cycles | dC = -0.5 pF | 32 | 32 | 32 | 32 | 30 to 34 | counts | CI, extracted core |
| Count, 128 cycles | dC = +0.8 pF (ideal 115.2) | 115 | | | | 113.2 to 117.2 | counts | CI, extracted core |
| Count, 128 cycles | dC = -0.8 pF (ideal 12.8) | 13 | | | | 10.8 to 14.8 | counts | CI, extracted core |
| Count, 128 cycles | dC = +0.5 pF, Cbase = 1.0 pF (ideal 64) | 64 | | | | 62 to 66 | counts | CI, extracted core |
| Count, 128 cycles | dC = +1.775 pF, Cbase = 2.55 pF (ideal 96) | 96 | | | | 95 to 97 | counts | CI, extracted core |
| Model count minus transistor count | 128 cycles, dC = +0.5 and -0.5 pF | 0 | -1 (95 against 96) | 0 | 0 | -1 to 1 | counts | CI, model and extracted core |
| Input-referred rms noise of C1 - C2 | 4096 cycles, quantization excluded, estimate from .noise | 6.6 | 6.7 | 9.1 | 6.9 | 25 (stretch 12) | aF | CI, model |
| The same, from the count and residue alone | dC = +0.5 pF | 27.8 | 6.7 | 9.1 | 6.8 | | aF | CI, model (bench) |
| Dead-zone half-width around simple ones densities | from the OTA gain | 41 | 38 | 60 | 50 | | aF | CI, model (bench) |
| Residual input-referred offset, mean - 3 sigma to mean + 3 sigma | 24 mismatch samples, before trim | -101 to 101 | -570 to 1278 | -265 to -78 | -190 to 296 | -150 to 150 | uV | CI, extracted core |
| Peak OUT excursion from 0.9 V | dC = +0.8 and -0.8 pF | 253 | | | | 300 | mV | CI, extracted core |
| Peak OUT excursion from 0.9 V | dC = +0.5 and -0.5 pF | 224 | 185 | 181 | 287 | | mV | bench |
| AVDD current, converting | dC = +0.5 pF | 167.7 | 126.6 | 176.9 | 240.9 | 190 at tt | uA | CI, extracted core (tt), bench |
| AVDD current, power-down | CLK running | 0.0011 | 0.0006 | 0.017 | 0.28 | 5 | uA | CI, extracted core |
| Wake-up, PD falling to bias within 1 % and RST released | | 8.01 | 8.29 | 8.35 | 7.77 | 10 | us | CI, extracted core |
| RST released after PD falls | | 7.77 | 7.77 | 7.77 | 7.77 | | us | bench |
| Bias within 1 % after PD falls | | 8.01 | 8.29 | 8.35 | 7.41 | | us | bench |
| Bias start-up from AVDD at 99 % | worst of 20 us and 1 ms ramps, PD low | 0 | 2.88 | 0 | 0 | 10 | us | CI, extracted core |
| Unit bias current | started bias | 5.01 | 3.51 | 5.13 | 7.50 | 4.75 to 5.25 at tt | uA | CI, extracted core (tt), bench |
| Integrator settling to 0.1 % | full-scale packet, worst of both signs and chopper states | 283 | 374 | 377 | 224 | 400 | ns | CI, extracted core |
| Phase margin of the integrator loop | worst of P2 (boost off and on), P1 and reset, both chopper states | 69.8 | 67.6 | 73.4 | 71.1 | 60 | deg | CI, extracted core |
| Loop crossover in P2 | boost off, CH = 0 | 4.50 | 3.70 | 3.33 | 5.42 | | MHz | bench |
| Phase margin of the core alone | P2 feedback, both chopper states, boost off and on | 89.9 | 92.7 | 90.4 | 89.4 | 60 | deg | CI, core alone |
| OTA DC gain | | 78.0 | 77.9 | 74.2 | 76.6 | 70 at ss_cold (stretch) | dB | CI, extracted core (ss_cold), bench |
| Worst reference bit error | against 2^bit x 20 fF | -0.042 | | | | -5 to 5 | % | CI, extracted core |
| Worst baseline bit error | against 2^bit x 10 fF | -0.040 | | | | -5 to 5 | % | CI, extracted core |

The noise is the rms over 64 fixed seeds of C1 - C2 estimated from one 4096-cycle conversion,
worst of dC = -0.5, 0 and +0.5 pF. The estimate weighs each decision by the integrator's leak, so
that the quantization drops out exactly. The count and residue alone leave a part of the
quantization error in, which at a dead-zone centre (tt, +0.5 pF, a ones density of 3/4) spreads
by 27.8 aF. The dead zones are far inside one count at 4096 cycles (0.49 fF).

A blank cell is a corner at which the row is not run. The start-up figure of 0 means that the
bias was already within 1 % when AVDD reached 99 %.

### Controller

| Parameter | Limit | Result | Source |
|---|---|---|---|
| Failures of the self-checking controller bench | 0 | 0 | CI, RTL in Icarus around the model (127 checks) |
| Unknown outputs after reset | 0 | 0 | CI, RTL in Icarus |
| Worst setup slack, slow and fast corners, 5 % derate | at least 0 ns | 5.159 ns (ss, 1.60 V, -40 C) | CI, routed controller, extracted RC |
| Worst hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.199 ns (ff, 1.95 V, -40 C) | CI, routed controller, extracted RC |
| Routing and antenna violations | 0 | 0 | CI, routed controller |

The controller is timed with the kit's ss views at 1.60 V (-40 and 100 C) and ff views at
1.95 V (-40 and 100 C), the nearest outside the DVDD range. The kit has no view at 125 C. The
setup slack is against a budget that lets D arrive as late as 480 ns after CLK rises, where in
the converter it changes a few ns after the rise. The routed controller has 69 registers (17 on
the falling edge) on a die of about 93 x 93 um.

## Typical curves

![Integrator loop gain in P2 at tt](plots/ota_loop_gain.png)

ota_loop_gain.png shows the integrator's loop gain and phase in P2, with the boost off and on, in
both chopper states. It was drawn from a `signoff sim signoff/sigil.toml ota_ac --corner tt
--samples 0` run on the commit that added the bench's wrdata output, with the OTA core extracted
and the other blocks schematic. Its printed figures equal those of the CI run at tt. The bench
closes the DC loop through a 1 GH inductor, which lifts the gain below about 10 Hz, so that end
is not drawn.

![Integrator step settling at ss_cold](plots/settling.png)

settling.png shows OUT in the stretched P2 of the settle bench at ss_cold, for both packet signs
and both chopper states, with the 0.1 % band shaded. It was drawn from the settle run folder of
the CI run above (extracted core).

![128-cycle count against dC](plots/count_vs_dc.png)

count_vs_dc.png shows the 128-cycle count against dC from the model at each corner (`make
linearity` on the parameters of `make model-runs` on commit 18093e3, which equal those of the CI
run's model bench), with the transistor conversions of the CI run above as points, and the count
minus the ideal count below.

![Noise against the number of cycles](plots/noise_vs_cycles.png)

noise_vs_cycles.png shows the model's input-referred noise of C1 - C2 (estimate from .noise)
against the number of cycles at dC = +0.5 pF (`make noise`). It falls as 1/sqrt(N) up to a few
thousand cycles and then flattens, because the integrator's leak through the finite OTA gain
lets it average over about 20,000 cycles only.

![Layout of the OTA core](plots/sigil_ota_layout.png)

sigil_ota_layout.png shows the drawn OTA core, the one block that is laid out, which every
converter row above simulates as its extracted netlist. It is rendered by layout/render.py in
KLayout from the GDS that layout/sigil_ota.py writes.

Every curve is drawn by doc/plots.py (`make plots`) from simulation results.

## Open rows

These rows stand in the pending list and are printed as unmet or not measured:

- **Offset.** Mean plus or minus 3 sigma over 24 samples is -101 to 101 uV at tt (met there),
  -190 to 296 uV at ff_hot, -265 to -78 uV at ss_hot and -570 to 1278 uV at ss_cold, against
  150 uV. Without mismatch the figures are 11, 14, -168 and 259 uV. Seven attempts are recorded
  in the design notes. At ss_hot the charge that remains shrinks with a longer clock period, so
  it is a settling effect and not leakage. At ss_cold it moved with small changes of the clock
  generator, which is not explained yet.

The project also lists these figures against its own budgets, with no specification row missed:

- comparator offset sigma of 2.19 mV at tt from a 30-seed scratch run (3 sigma 6.6 mV against a
  5 mV budget)
- input node of 18.7 pF in P2 at tt against a 15 pF budget, because parked groups load it
- boost pulse of 91 to 97 ns and 11.6 uA in the clock generator at some crossed corners
- the whole CI run at 96 minutes and 630.1 CPU minutes against the 30 minutes aimed at. A slower
  machine (8 cores at 2.0 GHz) did not finish it in 120 minutes; the default chgtol and the shared
  block runs have since cut the work (README, CPU time)
