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
* VSENSE1 and VSENSE2 carry the current that the drivers put into each driven pin.
VSENSE1 cs1 cs1_pad 0
VSENSE2 cs2 cs2_pad 0
C1 cs1_pad csc {5p+dc}
C2 cs2_pad csc {5p-dc}
CP1 cs1_pad 0 0.5p
CP2 cs2_pad 0 0.5p
CPC csc 0 0.5p

* CLOCK AND CONTROL PINS
* 1.024 MHz, 2 ns edges, 200 Ohm driver.
VCLK clk_src 0 pulse(0 {dvdd} 0 2n 2n 486.3n 976.6n)
RCLK clk_src clk 200
VPD pd_src 0 pwl(0 {dvdd} {tpd} {dvdd} {tpd+5n} 0)
RPD pd_src pd 1k
VOSR0 osr0 0 {dvdd*(osrcode-2*floor(osrcode/2))}
VOSR1 osr1 0 {dvdd*floor(osrcode/2)}

.include codes.inc

* DEVICE UNDER TEST
XDUT avdd 0 dvdd 0 vcm vdrvh vdrvl cs1 cs2 csc clk pd osr0 osr1
+ ref0 ref1 ref2 ref3 ref4 ref5 ref6 ref7 base0 base1 base2 base3 base4 base5 base6 base7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13
+ dout14 dout15 dout16 eoc sigil

* Output pins loaded as by the microcontroller's input gates
CEOC eoc 0 10f
