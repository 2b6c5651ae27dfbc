* TOP LEVEL
* The controller runs as Verilated RTL in d_cosim, built by `make rtl` into build/rtl.
* Its outputs cross into the analog domain through sky130_fd_sc_hd cells on DVDD; RST comes
* through an inverter because the wrapper passes it inverted.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt sigil AVDD AVSS DVDD DVSS VCM VDRVH VDRVL CS1 CS2 CSC CLK PD OSR0 OSR1
+ REF0 REF1 REF2 REF3 REF4 REF5 REF6 REF7 BASE0 BASE1 BASE2 BASE3 BASE4 BASE5 BASE6 BASE7
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13
+ DOUT14 DOUT15 DOUT16 EOC

* Analog core
XBIAS AVDD AVSS PD VBN VBNC VBP VBPC sigil_bias
XOTA AVDD AVSS VCM SUM OUT CH CHB BOOST VBN VBNC VBP VBPC PD sigil_ota
XCMP AVDD AVSS VCM OUT STB RST D DB sigil_comp
XCLK AVDD AVSS CLK RUN RST P1 P1B P1E P1EB P2 P2B P2E P2EB CH CHB BOOST STB sigil_clkgen
XSW AVDD AVSS VCM VDRVH VDRVL CS1 CS2 CSC SUM OUT P1 P1B P1E P1EB P2 P2B P2E P2EB D DB RST PD
+ REF0 REF1 REF2 REF3 REF4 REF5 REF6 REF7 BASE0 BASE1 BASE2 BASE3 BASE4 BASE5 BASE6 BASE7
+ sigil_swnet

* Controller
* vlnggen maps the first node of each list to the vector's top bit.
ABRIN [D OSR1 OSR0 PD CLK] [d_comp d_osr1 d_osr0 d_pd d_clk] sigil_to_logic
ACTRL [d_comp d_osr1 d_osr0 d_pd d_clk] [d_dout16 d_dout15 d_dout14 d_dout13 d_dout12 d_dout11
+ d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_eoc d_rst_n d_run] sigil_ctrl_model
ABROUT [d_run d_rst_n d_eoc d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6 d_dout7
+ d_dout8 d_dout9 d_dout10 d_dout11 d_dout12 d_dout13 d_dout14 d_dout15 d_dout16]
+ [run_raw rst_n_raw eoc_raw DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10
+ DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 DOUT16] sigil_to_level
XBRUN run_raw DVSS DVSS DVDD DVDD RUN sky130_fd_sc_hd__buf_2
XBRST rst_n_raw DVSS DVSS DVDD DVDD RST sky130_fd_sc_hd__inv_2
XBEOC eoc_raw DVSS DVSS DVDD DVDD EOC sky130_fd_sc_hd__buf_2

* Estimated wire loads
* Not extracted: controller outputs across the macro, and the integrator output to the comparator.
CWRUN RUN AVSS 20f
CWRST RST AVSS 40f
.ends sigil

* Bridge thresholds follow the always-on supply; the delays are set because XSPICE defaults to 1 ns.
.model sigil_to_logic adc_bridge (in_low={0.45*dvdd} in_high={0.55*dvdd} rise_delay=100p fall_delay=100p)
.model sigil_to_level dac_bridge (out_low=0 out_high={dvdd} t_rise=500p t_fall=500p)
.model sigil_ctrl_model d_cosim simulation="$ROOT/build/rtl/sigil_ctrl_cosim.so" delay=100p
