* SUPPLIES
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}
VDRVH vdrvh_src 0 {vdrvh}
RDRVH vdrvh_src vdrvh 5
VDRVL vdrvl_src 0 {vdrvl}
RDRVL vdrvl_src vdrvl 5
VCMS vcm_src 0 {vcm}
RVCM vcm_src vcm 20
CVCM vcm 0 1n

* SENSOR
* Off-chip differential sensor with an estimated 0.5 pF of pad and trace on each pin.
C1 cs1 csc {5p+dc}
C2 cs2 csc {5p-dc}
CP1 cs1 0 0.5p
CP2 cs2 0 0.5p
CPC csc 0 0.5p

* CLOCK
VCLK clk_src 0 pulse(0 {dvdd} 0 2n 2n {thigh-2n} {tperiod})
RCLK clk_src clk 200

* CONTROLLER OUTPUTS
* Sequenced here as the controller would, through the same always-on buffers.
VRUN run_src 0 pwl(0 0 {tperiod/4} 0 {tperiod/4+2n} {dvdd})
VRST rst_src 0 pwl(0 {dvdd} {treset} {dvdd} {treset+2n} 0)
XBRUN run_src 0 0 dvdd dvdd run sky130_fd_sc_hd__buf_2
XBRST rst_src 0 0 dvdd dvdd rst sky130_fd_sc_hd__buf_2
VPD pd 0 0

* STATIC CODES
.param refb0={refcode-2*floor(refcode/2)}
.param refb1={floor(refcode/2)-2*floor(refcode/4)}
.param refb2={floor(refcode/4)-2*floor(refcode/8)}
.param refb3={floor(refcode/8)-2*floor(refcode/16)}
.param refb4={floor(refcode/16)-2*floor(refcode/32)}
.param refb5={floor(refcode/32)-2*floor(refcode/64)}
.param refb6={floor(refcode/64)-2*floor(refcode/128)}
.param refb7={floor(refcode/128)-2*floor(refcode/256)}
VR0 ref0 0 {dvdd*refb0}
VR1 ref1 0 {dvdd*refb1}
VR2 ref2 0 {dvdd*refb2}
VR3 ref3 0 {dvdd*refb3}
VR4 ref4 0 {dvdd*refb4}
VR5 ref5 0 {dvdd*refb5}
VR6 ref6 0 {dvdd*refb6}
VR7 ref7 0 {dvdd*refb7}
.param baseb0={basecode-2*floor(basecode/2)}
.param baseb1={floor(basecode/2)-2*floor(basecode/4)}
.param baseb2={floor(basecode/4)-2*floor(basecode/8)}
.param baseb3={floor(basecode/8)-2*floor(basecode/16)}
.param baseb4={floor(basecode/16)-2*floor(basecode/32)}
.param baseb5={floor(basecode/32)-2*floor(basecode/64)}
.param baseb6={floor(basecode/64)-2*floor(basecode/128)}
.param baseb7={floor(basecode/128)-2*floor(basecode/256)}
VB0 base0 0 {dvdd*baseb0}
VB1 base1 0 {dvdd*baseb1}
VB2 base2 0 {dvdd*baseb2}
VB3 base3 0 {dvdd*baseb3}
VB4 base4 0 {dvdd*baseb4}
VB5 base5 0 {dvdd*baseb5}
VB6 base6 0 {dvdd*baseb6}
VB7 base7 0 {dvdd*baseb7}

* INTEGRATOR
XBIAS avdd 0 pd vbn vbnc vbp vbpc sigil_bias
XOTA avdd 0 vcm_ota sum out ch_ota chb_ota boost vbn vbnc vbp vbpc pd sigil_ota
XCMP avdd 0 vcm out stb rst d db sigil_comp
XCLK avdd 0 clk run rst p1 p1b p1e p1eb p2 p2b p2e p2eb ch chb boost stb sigil_clkgen
XSW avdd 0 vcm vdrvh vdrvl cs1 cs2 csc sum out p1 p1b p1e p1eb p2 p2b p2e p2eb d db rst pd
+ ref0 ref1 ref2 ref3 ref4 ref5 ref6 ref7 base0 base1 base2 base3 base4 base5 base6 base7
+ sigil_swnet

* Bench offset in series with the OTA's non-inverting input, stepped to vtest at tcal
VTEST vcm_ota vcm pwl(0 0 {tcal} 0 {tcal+10n} {vtest})

* Chopper drive, frozen at CH = 0 when chop = 0
RCH ch ch_ota {chop > 0.5 ? 1 : 1e12}
RCHB chb chb_ota {chop > 0.5 ? 1 : 1e12}
RCHF ch_ota 0 {chop > 0.5 ? 1e12 : 1}
RCHBF chb_ota avdd {chop > 0.5 ? 1e12 : 1}
