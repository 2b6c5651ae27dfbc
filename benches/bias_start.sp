SIGIL bias alone, start-up under a 20 us and a 1 ms AVDD ramp

.param ramp=20u kick=0

* SUPPLY AND CONTROLS
VAVDD AVDD 0 pwl(0 0 {ramp} {vdd})
VAVSS AVSS 0 0
VSENSE AVDD avdd_bias 0
VPD pd_source 0 0
RPD pd_source PD 1k

* BIAS
XBIAS avdd_bias AVSS PD VBN VBNC VBP VBPC sigil_bias

* OTA GATE LOAD
* Copies of the core's devices on the four bias lines, with its finger counts and junctions. Their drains
* sit at half of AVDD, so no junction feeds the ramping supply. The boost sources are held with their
* drains on the rail, as the open boost switches leave them during start-up.
EMID mid AVSS AVDD AVSS 0.5
XLT mid VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XLBT AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XLNC1 mid VBNC AVSS AVSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XLNC2 mid VBNC AVSS AVSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XLP1 mid VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XLP2 mid VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XLBP1 AVDD VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
XLBP2 AVDD VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
XLPC1 mid VBPC AVDD AVDD sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
XLPC2 mid VBPC AVDD AVDD sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22

* UNIT PROBES
* One N and one P unit with their cascodes, as the core uses them, carry the measured bias current.
VPROBEN AVDD probe_n_top 0
XPNC probe_n_top VBNC probe_n AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPN probe_n VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
VPROBEP probe_p_bottom AVSS 0
XPPC probe_p_bottom VBPC probe_p AVDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPP probe_p VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* REFERENCE KICK
* Only in the first run, 20 uA is pushed into VBN for 2 us after the ramp. Its final current is the
* started operating point that the two ramps must reach without help.
IKICK AVSS VBN pwl(0 0 {ramp} 0 {ramp+10n} {kick} {ramp+2u} {kick} {ramp+2.01u} 0)

* Gear integration, because trapezoidal ringing in the probe currents reads as a 2 % error on the 1 ms ramp.
.option method=gear
.save v(AVDD) i(VSENSE) i(VPROBEN) i(VPROBEP)

.control
set wr_singlescale
set wr_vecnames

alterparam kick=20u
reset
tran 20n 60u
let ibias_n = i(VPROBEN)
let ibias_p = i(VPROBEP)
let iavdd = i(VSENSE)
wrdata bias_start_ref.txt ibias_n ibias_p iavdd

alterparam kick=0
reset
tran 20n 60u
let avdd = v(AVDD)
let ibias_n = i(VPROBEN)
let ibias_p = i(VPROBEP)
wrdata bias_start_20u.txt avdd ibias_n ibias_p

alterparam ramp=1m
reset
tran 100n 1.04m 0 200n
let avdd = v(AVDD)
let ibias_n = i(VPROBEN)
let ibias_p = i(VPROBEP)
wrdata bias_start_1m.txt avdd ibias_n ibias_p
.endc

.include cpu.inc
.end
