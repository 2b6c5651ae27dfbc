SIGIL wake-up from power-down, PD release to bias settled and RST released
.include ../circuit/sigil.spice

.param dc=0.5p
.param basecode=0
.param refcode=100
.param osrcode=0
.param tpd=2u
.param tstop=14u

.include converter.inc

* UNIT PROBES
* One N and one P unit with their cascodes hang on the converter's own bias lines and carry the measured bias current.
VPROBEN avdd probe_n_top 0
XPNC probe_n_top xdut.vbnc probe_n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPN probe_n xdut.vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
VPROBEP probe_p_bottom 0 0
XPPC probe_p_bottom xdut.vbpc probe_p avdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPP probe_p xdut.vbp avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* REFERENCE BIAS
* A second sigil_bias on the same PD gets 20 uA pushed into its VBN for 2 us after PD falls, and its final current is the started operating point.
* It replaces a kicked second run of the whole converter, which would double the run time. Its DC point matches because the OTA loads the bias lines with gates only.
XREF avdd 0 pd ref_vbn ref_vbnc ref_vbp ref_vbpc sigil_bias
IKICK 0 ref_vbn pwl(0 0 {tpd} 0 {tpd+10n} 20u {tpd+2u} 20u {tpd+2.01u} 0)
VREFN avdd ref_n_top 0
XRNC ref_n_top ref_vbnc ref_n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN ref_n ref_vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
VREFP ref_p_bottom 0 0
XRPC ref_p_bottom ref_vbpc ref_p avdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRP ref_p ref_vbp avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* The run ends 12 us after PD falls, the shortest that still shows a bias slower than 10 us with a clock period of settled current after it.
* Every microsecond of running converter costs about 7 s of simulation.
.save v(pd) v(xdut.rst) i(VPROBEN) i(VPROBEP) i(VREFN) i(VREFP)
.tran 50n {tstop}

.control
set wr_singlescale
set wr_vecnames
run
let pd = v(pd)
let rst = v(xdut.rst)
let ibias_n = i(VPROBEN)
let ibias_p = i(VPROBEP)
let started_n = i(VREFN)
let started_p = i(VREFP)
wrdata wakeup.txt pd rst ibias_n ibias_p started_n started_p
.endc

.include cpu.inc
.end
