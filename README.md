# SIGIL

SIGIL is a chopper-stabilised, first-order incremental delta-sigma capacitance-to-digital
converter for the always-on domain of a SKY130 microcontroller. It is a hard macro designed
at transistor level on the open SKY130 PDK. A differential sensor (C1 = C0 + dC,
C2 = C0 - dC, C0 = 5 pF) is driven in antiphase, and its charge is balanced against a trimmed
8-bit reference array Cref in a chopped switched-capacitor integrator. The controller counts
the comparator's ones over 128, 4096 or 65536 cycles of a 1.024 MHz clock, so the count is
N (0.5 + (dC - Cbase / 2) / Cref), with an 8-bit baseline array Cbase that removes a fixed
sensor imbalance.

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

## Results

All figures below are from schematic simulations (no layout is drawn yet), with junction
areas on every device and estimated wire loads, made by `signoff run signoff/sigil.toml`
(the run on a clean clone of the commit "Start-up fault test reads the measurement's own log", the same design as this commit; the table is the one that signoff writes to build/signoff/sigil/spec/table.md). Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C)
and ff_hot (1.98 V, 125 C), with the passives high at the slow corners and low at the fast
one. The reference code is trimmed in each conversion to the value nearest 2.00 pF (100 at
tt, 85 at ss, 119 at ff).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 128-cycle conversion from wake-up, dC = +0.5 pF | at least 94, at most 98 | 97 | counts | ss_hot dc=0.5p | 96 | 97 | met on the schematic |
| 128-cycle conversion from wake-up, dC = -0.5 pF | at least 30, at most 34 | 33 | counts | tt dc=-0.5p | 33 | 33 | met on the schematic |
| 128-cycle conversion at the top of the range, dC = +0.8 pF (ideal 115.2) | at least 113.2, at most 117.2 | 115 | counts | tt dc=0.8p | 115 | 115 | met on the schematic |
| 128-cycle conversion at the bottom of the range, dC = -0.8 pF (ideal 12.8) | at least 10.8, at most 14.8 | 13 | counts | tt dc=-0.8p | 13 | 13 | met on the schematic |
| peak integrator output excursion from 0.9 V over a full-range conversion | at most 300 | 312.94 | mV | tt dc=-0.8p | 281.31 | 312.94 | missed on the schematic |
| analog supply current while converting, 1.8 V, 27 C, typical | at most 190 | 142.16 | uA | tt dc=0.5p | 142.16 | 142.16 | met on the schematic |
| PD release to bias current within 1% and integrator out of reset | at most 10 | 8.3231 | us | ss_hot | 7.7652 | 8.3231 | met on the schematic |
| analog supply current in power-down | at most 5 | 0.26925 | uA | ff_hot | 0.00042189 | 0.26925 | met on the schematic |
| bias current within 1% of its settled value, from AVDD at 99% after a 20 us and a 1 ms ramp | at most 10 | 1.9268 | us | ss_cold | 0 | 1.9268 | met on the schematic |
| integrator step settling to 0.1% within the integration phase | at most 400 | 346.45 | ns | ss_hot | 210.63 | 346.45 | met on the schematic |
| residual input-referred offset of the chopped integrator, before any trim | at least -150, at most 150 | -7363.1 | uV | ss_cold, 3sigma of 24 samples | -7363.1 | 2421.3 | missed on the schematic |
| phase margin of the integrator loop, worst of integration, hold and reset phases and both chopper states | at least 60 | 70.403 | deg | ss_cold | 70.403 | 75.951 | met on the schematic |
| OTA DC gain at the slow, cold corner | at least 70 | 77.99 | dB | ss_cold | 77.99 | 77.99 | met on the schematic (stretch) |
| input-referred rms noise of C1 - C2 at 4096 cycles, quantization excluded (model; estimate from .noise) | at most 25 |  | aF |  |  |  | not measured |
| input-referred rms noise of C1 - C2 at 4096 cycles (model; estimate from .noise) | at most 12 |  | aF |  |  |  | not measured (stretch) |
| model count minus transistor count, 128 cycles at dC = +0.5 and -0.5 pF | at least -1, at most 1 |  | counts |  |  |  | not measured |
| failures of the self-checking controller bench | at most 0 |  |  |  |  |  | not measured |
| unknown outputs after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed controller, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed controller, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| routing and antenna violations of the routed controller | at most 0 |  |  |  |  |  | not measured |
| ones among the first 16 decisions at dC = +0.5 pF (3/4 expected) | at least 11, at most 13 | 12 | counts | tt dc=0.5p | 12 | 12 | met on the schematic |
| peak \|OUT - VCM\| over the first 16 cycles at dC = +0.5 pF | at most 300 | 249.78 | mV | tt dc=0.5p | 249.78 | 249.78 | met on the schematic |
| 128-cycle conversion at dC = +0.5 pF with the baseline at 1.0 pF (ideal 64) | at least 62, at most 66 | 64 | counts | tt basecode=100 dc=0.5p | 64 | 64 | met on the schematic |
| worst charge error of a reference bit against 2^bit x 20 fF | at least -5, at most 5 | 1.8539 | % | tt | 1.8539 | 1.8539 | met on the schematic |
| worst charge error of a baseline bit against 2^bit x 10 fF | at least -5, at most 5 | 4.8522 | % | tt | 4.8522 | 4.8522 | met on the schematic |

Per corner, from the same run (conv at dC = +0.5 and -0.5 pF, startup, settle, ota_ac, pd and
wakeup benches):

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Count at dC = +0.5 / -0.5 pF | 96 / 33 | 96 / 33 | 97 / 33 | 97 / 33 |
| AVDD current while converting (uA) | 142.2 | 103.4 | 153.2 | 211.2 |
| Bias reference current (uA, ratio to tt) | 5.01 (1.00) | 3.51 (0.70) | 5.13 (1.02) | 7.50 (1.50) |
| Full-scale settling to 0.1 % (ns) | 267 | 320 | 346 | 211 |
| Worst loop phase margin (deg) | 72.6 | 70.4 | 76.0 | 73.7 |
| Power-down AVDD current (uA) | 0.0009 | 0.0004 | 0.014 | 0.27 |
| Wake-up from PD release (us) | 7.98 | 8.24 | 8.32 | 7.77 |

The converting current is held to its 190 uA limit at tt only, as the specification gives it;
at ff_hot it is 211 uA, because the bias current rises by half.

The rows for the noise model, the model-to-transistor agreement, the controller's own bench
and its OpenROAD flow have no bench yet; signoff/pending lists them with every other open
item, and CI prints it.

## CPU time

A 128-cycle conversion, from PD release to EOC with the gain trim, took 488 s of CPU time on
one thread at tt and 519 s at ss_cold (the decks of the CI run above at dC = +0.5 pF, run by
ngspice 45 under /usr/bin/time on this machine while it was otherwise idle). That is four
times the 2 minute target. About 130 accepted time points per 976.6 ns cycle are needed for
the clock, phase and plate edges, each costing several Newton iterations over 542
BSIM4 devices, and ngspice by default cuts its truncation tolerance to 1
wherever XSPICE devices are present; signoff/sigil.toml restores the usual value with the
option xtrtol=7, which made the converter three times faster.

The whole of .ci/run (set-up, the Verilator build, pytest and the sign-off run) took 55.5
minutes on this machine's 8 cores. The offset row's 96 mismatch samples and the eleven
conversions dominate it; on 2 cores it would take about four times as long, which is over
the 120 minute CI limit, so the sample count or the conversion time must come down before
the project moves to a smaller machine.

## Using it

Two commands do all the set-up they need on a fresh machine (a Python environment in
build/venv and the Verilated controller in build/rtl):

| Command | What it does |
|---|---|
| `make sim` | Runs the 128-cycle conversion at tt (dC = +0.5 pF and the baseline case) and prints the count |
| `make test` | Runs what CI runs: pytest, then `signoff run signoff/sigil.toml`, then prints signoff/pending |

The project needs these tools on PATH: ngspice 45 with XSPICE and d_cosim, Verilator, g++,
GNU make, Python 3.11, the SKY130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off
command that runs every bench at the corners of signoff/sigil.limits.toml and holds each
figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending,
which also lists every part of the specification that is not built yet.

## Layout of the repository

| Path | Contents |
|---|---|
| circuit/ | One subcircuit per block and the top level sigil.spice |
| rtl/ | The controller and its d_cosim wrapper |
| benches/ | ngspice decks, one per row group, and the stimulus they share |
| measure/ | Python that reads the benches' results and prints their figures |
| sizing/ | gm/ID tables and the script that generates them |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | pytest for the measurement code, planted faults in tests/faults |
| doc/ | Design review table and design notes |
