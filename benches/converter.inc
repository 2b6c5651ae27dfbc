* SUPPLIES
* AVDD has its own source so its current is the analog supply current.
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}
VDRVH vdrvh_src 0 {vdd}
RDRVH vdrvh_src vdrvh 5
VDRVL vdrvl_src 0 0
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

* CLOCK AND CONTROL PINS
* 1.024 MHz, 2 ns edges, 200 Ohm driver.
VCLK clk_src 0 pulse(0 {dvdd} 0 2n 2n 486.3n 976.6n)
RCLK clk_src clk 200
VPD pd_src 0 pwl(0 {dvdd} {tpd} {dvdd} {tpd+5n} 0)
RPD pd_src pd 1k
VOSR0 osr0 0 {dvdd*(osrcode-2*floor(osrcode/2))}
VOSR1 osr1 0 {dvdd*floor(osrcode/2)}

* STATIC CODES
.param refb0={refcode-2*floor(refcode/2)}
.param refb1={floor(refcode/2)-2*floor(refcode/4)}
.param refb2={floor(refcode/4)-2*floor(refcode/8)}
.param refb3={floor(refcode/8)-2*floor(refcode/16)}
.param refb4={floor(refcode/16)-2*floor(refcode/32)}
.param refb5={floor(refcode/32)-2*floor(refcode/64)}
.param refb6={floor(refcode/64)-2*floor(refcode/128)}
.param refb7={floor(refcode/128)-2*floor(refcode/256)}
.param baseb0={basecode-2*floor(basecode/2)}
.param baseb1={floor(basecode/2)-2*floor(basecode/4)}
.param baseb2={floor(basecode/4)-2*floor(basecode/8)}
.param baseb3={floor(basecode/8)-2*floor(basecode/16)}
.param baseb4={floor(basecode/16)-2*floor(basecode/32)}
.param baseb5={floor(basecode/32)-2*floor(basecode/64)}
.param baseb6={floor(basecode/64)-2*floor(basecode/128)}
.param baseb7={floor(basecode/128)-2*floor(basecode/256)}
VR0 ref0 0 {dvdd*refb0}
VR1 ref1 0 {dvdd*refb1}
VR2 ref2 0 {dvdd*refb2}
VR3 ref3 0 {dvdd*refb3}
VR4 ref4 0 {dvdd*refb4}
VR5 ref5 0 {dvdd*refb5}
VR6 ref6 0 {dvdd*refb6}
VR7 ref7 0 {dvdd*refb7}
VB0 base0 0 {dvdd*baseb0}
VB1 base1 0 {dvdd*baseb1}
VB2 base2 0 {dvdd*baseb2}
VB3 base3 0 {dvdd*baseb3}
VB4 base4 0 {dvdd*baseb4}
VB5 base5 0 {dvdd*baseb5}
VB6 base6 0 {dvdd*baseb6}
VB7 base7 0 {dvdd*baseb7}

* DEVICE UNDER TEST
XDUT avdd 0 dvdd 0 vcm vdrvh vdrvl cs1 cs2 csc clk pd osr0 osr1
+ ref0 ref1 ref2 ref3 ref4 ref5 ref6 ref7 base0 base1 base2 base3 base4 base5 base6 base7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13
+ dout14 dout15 dout16 eoc sigil

* Output pins loaded as by the microcontroller's input gates
CEOC eoc 0 10f
