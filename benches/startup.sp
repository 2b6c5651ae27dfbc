SIGIL bias start-up under a 20 us and a 1 ms AVDD ramp

.param ramp=20u kick=0

* SUPPLY AND CONTROLS
VAVDD AVDD 0 pwl(0 0 {ramp} {vdd})
VAVSS AVSS 0 0
VSENSE AVDD avdd_bias 0
VPD pd_source 0 0
RPD pd_source PD 1k
RCH ch AVSS 1k
RCHB chb AVDD 1k
RBOOST boost AVSS 1k
VVCM vcm_source 0 {vcm}
RVCM vcm_source vcm_node 1k

* BIAS AND ITS LOAD
XBIAS avdd_bias AVSS PD VBN VBNC VBP VBPC sigil_bias
XOTA AVDD AVSS vcm_node vcm_node out_node ch chb boost VBN VBNC VBP VBPC PD sigil_ota

* UNIT PROBES
* One N and one P unit with their cascodes, as the OTA uses them, carry the measured bias current.
VPROBEN AVDD probe_n_top 0
XPNC probe_n_top VBNC probe_n AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPN probe_n VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
VPROBEP probe_p_bottom AVSS 0
XPPC probe_p_bottom VBPC probe_p AVDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPP probe_p VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* REFERENCE KICK
* Only in the first run, 20 uA is pushed into VBN for 2 us after the ramp. The bias then runs whatever its own start-up does, and its final current is the started operating point.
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
wrdata startup_ref.txt ibias_n ibias_p iavdd

alterparam kick=0
reset
tran 20n 60u
let avdd = v(AVDD)
let ibias_n = i(VPROBEN)
let ibias_p = i(VPROBEP)
wrdata startup_20u.txt avdd ibias_n ibias_p

alterparam ramp=1m
reset
tran 100n 1.04m 0 200n
let avdd = v(AVDD)
let ibias_n = i(VPROBEN)
let ibias_p = i(VPROBEP)
wrdata startup_1m.txt avdd ibias_n ibias_p
.endc

.include cpu.inc
.end
