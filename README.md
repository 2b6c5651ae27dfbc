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

The table below is the one that `signoff run signoff/sigil.toml` wrote (build/signoff/sigil/spec/table.md)
in one run of .ci/run on a clean clone of the commit "Design notes: fourth round of simulation
time" (de4897b), on the slower machine described under CPU time. The OTA core (sigil_ota) is the extracted layout in every converter row; every
other block is schematic, with junction areas and estimated wire loads (signoff's status column
says "on the schematic" for that mix). The noise rows come from the behavioural model with
parameters from block runs at each corner, and are estimates from .noise. The agreement row holds
the model against transistor conversions at each corner. The controller rows come from the RTL in
Icarus and from the routed controller (status "met", as no netlist of the converter bears on them).
The run ended in SIGNOFF OPEN: the one row that failed (offset, now at every corner; tt was met
at chgtol = 1e-16 C in the CI run of be4ffeb) stands in the pending list, signoff/pending, with
its figures. All three planted faults of this
configuration were caught. The drawn core's own configuration, signoff/sigil_ota.toml, ended in
SIGNOFF PASS (DRC clean in Magic and KLayout, LVS matched, stability_core met at every corner, its
layout fault caught). Only SIGNOFF PASS is a sign-off. doc/datasheet.md gives the figures per corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 128-cycle conversion from wake-up, dC = +0.5 pF | at least 94, at most 98 | 96 | counts | tt dc=0.5p | 96 | 96 | met on the schematic |
| 128-cycle conversion from wake-up, dC = -0.5 pF | at least 30, at most 34 | 32 | counts | tt dc=-0.5p | 32 | 32 | met on the schematic |
| 128-cycle conversion at the top of the range, dC = +0.8 pF (ideal 115.2) | at least 113.2, at most 117.2 | 115 | counts | tt dc=0.8p | 115 | 115 | met on the schematic |
| 128-cycle conversion at the bottom of the range, dC = -0.8 pF (ideal 12.8) | at least 10.8, at most 14.8 | 13 | counts | tt dc=-0.8p | 13 | 13 | met on the schematic |
| peak integrator output excursion from 0.9 V over a full-range conversion | at most 300 | 252.58 | mV | tt dc=0.8p | 226.73 | 252.58 | met on the schematic |
| analog supply current while converting, 1.8 V, 27 C, typical | at most 190 | 168 | uA | tt dc=0.5p | 168 | 168 | met on the schematic |
| PD release to bias current within 1% and integrator out of reset | at most 10 | 8.3964 | us | ss_hot | 7.7653 | 8.3964 | met on the schematic |
| analog supply current in power-down | at most 5 | 0.27654 | uA | ff_hot | 0.0006655 | 0.27654 | met on the schematic |
| bias current within 1% of its settled value, from AVDD at 99% after a 20 us and a 1 ms ramp | at most 10 | 2.8807 | us | ss_cold | 0 | 2.8807 | met on the schematic |
| integrator step settling to 0.1% within the integration phase | at most 400 | 384.13 | ns | ss_cold | 229.28 | 384.13 | met on the schematic |
| residual input-referred offset of the chopped integrator, before any trim | at least -150, at most 150 | 1291.5 | uV | ss_cold, 3sigma of 24 samples | -539.18 | 1291.5 | missed on the schematic |
| phase margin of the integrator loop, worst of integration, hold and reset phases and both chopper states | at least 60 | 67.608 | deg | ss_cold | 67.608 | 73.448 | met on the schematic |
| OTA DC gain at the slow, cold corner | at least 70 | 77.951 | dB | ss_cold | 77.951 | 77.951 | met on the schematic (stretch) |
| input-referred rms noise of C1 - C2 at 4096 cycles, quantization excluded (model; estimate from .noise) | at most 25 | 9.1069 | aF | ss_hot | 6.6229 | 9.1069 | met on the schematic |
| input-referred rms noise of C1 - C2 at 4096 cycles (model; estimate from .noise) | at most 12 | 9.1069 | aF | ss_hot | 6.6229 | 9.1069 | met on the schematic (stretch) |
| model count minus transistor count, 128 cycles at dC = +0.5 and -0.5 pF | at least -1, at most 1 | -1 | counts | ss_cold | -1 | 0 | met on the schematic |
| failures of the self-checking controller bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| unknown outputs after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed controller, slow and fast corners, 5% derate | at least 0 | 5.159 | ns | tt | 5.159 | 5.159 | met |
| worst hold slack of the routed controller, slow and fast corners, 5% derate | at least 0 | 0.199 | ns | tt | 0.199 | 0.199 | met |
| routing and antenna violations of the routed controller | at most 0 | 0 |  | tt | 0 | 0 | met |
| 128-cycle conversion at dC = +0.5 pF with the baseline at 1.0 pF (ideal 64) | at least 62, at most 66 | 64 | counts | tt basecode=100 dc=0.5p | 64 | 64 | met on the schematic |
| 128-cycle conversion at dC = +1.775 pF with the baseline at 2.55 pF (ideal 96) | at least 95, at most 97 | 96 | counts | tt basecode=255 dc=1.775p | 96 | 96 | met on the schematic |
| ones among the first 16 decisions at dC = +0.5 pF (3/4 expected) | at least 11, at most 13 | 12 | counts | tt dc=0.5p | 12 | 12 | met on the schematic |
| peak \|OUT - VCM\| over the first 16 cycles at dC = +0.5 pF | at most 300 | 223.36 | mV | tt dc=0.5p | 223.36 | 223.36 | met on the schematic |
| worst charge error of a reference bit against 2^bit x 20 fF | at least -5, at most 5 | -0.047778 | % | tt pair=0 | -0.047778 | -0.04158 | met on the schematic |
| worst charge error of a baseline bit against 2^bit x 10 fF | at least -5, at most 5 | -0.029427 | % | tt pair=3 | -0.029427 | 0.022222 | met on the schematic |
| CH edges over the first 16 cycles after RST is released | at least 16, at most 16 | 16 | edges | tt dc=0.5p | 16 | 16 | met on the schematic |
| cycles among the first 16 in which CH kept its level | at most 0 | 0 | cycles | tt dc=0.5p | 0 | 0 | met on the schematic |
| fewest strobes after any one P2 of the first 16 cycles | at least 1 | 1 | strobes | tt dc=0.5p | 1 | 1 | met on the schematic |
| most strobes after any one P2 of the first 16 cycles | at most 1 | 1 | strobes | tt dc=0.5p | 1 | 1 | met on the schematic |
| D edges over the first 16 cycles that no strobe explains | at most 0 | 0 | edges | tt dc=0.5p | 0 | 0 | met on the schematic |
| D edges over a 128-cycle conversion that no strobe explains | at most 0 | 0 | edges | tt dc=0.5p | 0 | 0 | met on the schematic |
| CH toggles missed, doubled or runt over a 128-cycle conversion, against one a cycle | at most 0 | 0 | cycles | tt dc=0.5p | 0 | 0 | met on the schematic |
| strobes missed or added over a 128-cycle conversion, against one a cycle | at most 0 | 0 | cycles | tt dc=0.5p | 0 | 0 | met on the schematic |
| unit bias current of the started bias at 1.8 V, 27 C, typical | at least 4.75, at most 5.25 | 5.0116 | uA | tt | 5.0116 | 5.0116 | met on the schematic |
| bias current in the settle bench over that of the started bias | at least 0.97, at most 1.03 | 1.0088 |  | ss_hot | 1.0072 | 1.0088 | met on the schematic |
| bias current in the offset bench over that of the started bias, without mismatch | at least 0.97, at most 1.03 | 0.99512 |  | ss_hot | 0.99512 | 0.99709 | met on the schematic |
| bias current in the loop-gain bench over that of the started bias | at least 0.97, at most 1.03 | 0.99967 |  | ff_hot | 0.99967 | 1.0003 | met on the schematic |

## CPU time

That run of .ci/run took 5767 s on its machine's 8 cores and 630.1 CPU minutes, against the 30
minutes and 150 CPU minutes aimed at. A later run of the same work on a slower machine, whose 8
cores report "Intel Xeon Processor @ 2.00GHz", did not finish within CI's 120 minutes: there a
128-cycle conversion took 41 to 49 minutes of CPU with chgtol = 1e-16 C.

Two changes have since cut the work (design notes, Simulation time, fourth round). Every
simulation now runs at ngspice's default chgtol, which the latches that hold D, CH and the
strobe allow since they became held nodes; on the slower machine a conversion then takes 23 to
28 minutes of CPU, and every figure read in single-bench runs at the four corners held. The
model and agree benches no longer repeat what the sign-off simulates at the same corner: they
read its loop-gain, settle and conversion runs (after checking that these simulated the same
cells), which takes eight conversions and twenty-four block runs out of a CI run. The offset
bench's 100 runs and the twelve conversions now take most of the time.

On that slower machine, .ci/run on a clean clone of de4897b (the table above) exited 0 after
6032 s on 8 cores and 615.1 CPU minutes: pytest passed (217 cases), sigil_ota ended in SIGNOFF
PASS, the converter's specification check took 4900 s, and its three planted faults were all
caught in 958 s. That is 100 minutes of CI's 120 on the slowest machine seen. The offset row
widened at tt with the default chgtol (signoff/pending).

## Using it

Two commands do all the set-up they need on a fresh machine (a Python environment in
build/venv and the Verilated controller in build/rtl):

| Command | What it does |
|---|---|
| `make sim` | Runs the 128-cycle conversion at tt (dC = +0.5 pF and the baseline case) and prints the count |
| `make test` | Runs what CI runs: pytest, then `signoff run` on signoff/sigil_ota.toml and signoff/sigil.toml, then prints signoff/pending |
| `make layout` | Draws the OTA core into build/gds/sigil_ota.gds (gdstk, from PyPI) |
| `make crossings` | Runs each block's shortest bench at the crossed corners, outside CI |
| `make flow` | Places and routes the controller with OpenROAD-flow-scripts into build/flow and prints its worst setup and hold slack and its routing violations |
| `make model-runs` | Runs the model bench at every corner, which leaves the model's parameters in its run folders |
| `make linearity` | The model's count against dC over +-0.8 pF at 128 and 4096 cycles, each corner, into build/records/linearity.csv |
| `make noise` | The model's noise against the number of cycles, each corner, into build/records/noise.csv |
| `make plots` | Runs the ota_ac bench at tt if needed and draws the datasheet curves into doc/plots from it, the sign-off results in PLOTS_FROM and the model's records |

The project needs these tools on PATH: ngspice 45 with XSPICE and d_cosim, Verilator, Icarus
Verilog, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`, g++, GNU make,
Python 3.11, the SKY130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off
command that runs every bench at the corners of signoff/sigil.limits.toml and holds each
figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending,
which also lists every part of the specification that is not built yet.

## Layout of the repository

| Path | Contents |
|---|---|
| circuit/ | One subcircuit per block and the top level sigil.spice |
| rtl/ | The controller and its d_cosim wrapper |
| model/ | The behavioural model of the loop, its parameter runs, the model, agree and logic benches, and the records |
| flow/ | OpenROAD-flow-scripts configuration, SDC and run script for the controller |
| benches/ | ngspice decks, one per row group, the stimulus they share, and the controller's testbenches (logic/) |
| measure/ | Python that reads the benches' results and prints their figures |
| sizing/ | gm/ID tables and the script that generates them |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | pytest for the measurement code and the model, own inputs in tests/cases, planted faults in tests/faults |
| doc/ | Datasheet, design review table, design notes, and the datasheet curves with their script (plots/, plots.py) |
