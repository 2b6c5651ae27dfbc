* SUPPLIES
* The drive levels VDRVH and VDRVL come from each deck, because some move them during the run.
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}
RDRVH vdrvh_src vdrvh 5
RDRVL vdrvl_src vdrvl 5
VCMS vcm_src 0 {vcm}
RVCM vcm_src vcm 20
CVCM vcm 0 1n

* CLOCK
* The source comes from each deck, because some stretch a cycle.
RCLK clk_src clk 200

* CONTROLLER OUTPUTS
* Sequenced here as the controller would, through the same always-on buffers.
VRUN run_src 0 pwl(0 0 {tperiod/4} 0 {tperiod/4+2n} {dvdd})
VRST rst_src 0 pwl(0 {dvdd} {treset} {dvdd} {treset+2n} 0)
XBRUN run_src 0 0 dvdd dvdd run sky130_fd_sc_hd__buf_2
XBRST rst_src 0 0 dvdd dvdd rst sky130_fd_sc_hd__buf_2
VPD pd 0 0

.include codes.inc

* INTEGRATOR
XBIAS avdd 0 pd vbn vbnc vbp vbpc sigil_bias
XOTA avdd 0 vcm sum out ch chb boost vbn vbnc vbp vbpc pd sigil_ota
XCMP avdd 0 vcm out stb rst d db sigil_comp
XCLK avdd 0 clk run rst p1 p1b p1e p1eb p2 p2b p2e p2eb ch chb boost stb sigil_clkgen
XSW avdd 0 vcm vdrvh vdrvl cs1 cs2 csc sum out p1 p1b p1e p1eb p2 p2b p2e p2eb d db rst pd
+ ref0 ref1 ref2 ref3 ref4 ref5 ref6 ref7 base0 base1 base2 base3 base4 base5 base6 base7
+ sigil_swnet

* BIAS PROBE
* One N unit with its cascode, as the OTA uses it, carries the bias current that the deck prints.
VPROBEN avdd probe_n_top 0
XPNC probe_n_top vbnc probe_n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPN probe_n vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
