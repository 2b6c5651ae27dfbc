.subckt sigil_comp AVDD AVSS INP INN STB RST D DB

* STROBE GATING
* Every PMOS has L of at least 0.25 um to keep leakage at ff_hot low, because the comparator stays powered in
* power-down.
* The latch clock is STB and not RST, so a strobe that arrives during reset only precharges the stage.
XM20 stbb STB AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM21 stbb STB AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM22 rstb RST AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM23 rstb RST AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM24 clk stbb AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM25 clk RST AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM26 clkp stbb AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58  ;* series pair drives about 15 fF of gates
XM27 clk RST clkp AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR AND TAIL
* Keep the tail weak. A strong tail ends the integration in under 1 ns, before the kickback of the input gates
* through the source impedance has settled, and then 1 mV decisions followed the previous decision.
XM0 tail clk AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ;* integration of about 2 ns at tt
XM1 xp INP tail AVSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ;* WL 8 um2 for offset, 2.2 mV sigma over 30 mismatch seeds at tt, gm/ID 14 at L 1 (nfet_01v8, tt table)
XM2 xn INN tail AVSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* REGENERATIVE LATCH
* setb falls first when INP is above INN.
XM3 setb resetb xp AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  ;* L 0.3 halves the latch offset referred to the input
XM4 resetb setb xn AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 setb resetb AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 resetb setb AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRECHARGE
XM7 setb clk AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 resetb clk AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 xp clk AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 xn clk AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LATCH OUTPUT BUFFERS
* Buffer setb and resetb before the set-reset latch. Its input capacitance depends on the stored state and
* gave several mV of hysteresis when the latch gates loaded the regenerating nodes directly.
XM40 set setb AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM41 set setb AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM42 reset resetb AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM43 reset resetb AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM44 setd set AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM45 setd set AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM46 resetd reset AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM47 resetd reset AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SET-RESET LATCH
* The spare input of the D gate is tied high to match the three-input DB gate.
XM11 D setd AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58  ;* 50 fF load in about 1 ns at ss_cold
XM12 D DB AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13 D AVDD AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM14 D setd dn1 AVSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM15 dn1 DB dn2 AVSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM16 dn2 AVDD AVSS AVSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

XM31 DB resetd AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM32 DB D AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM33 DB rstb AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM34 DB resetd dbn1 AVSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM35 dbn1 D dbn2 AVSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM36 dbn2 rstb AVSS AVSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* WIRE LOAD ESTIMATES
C1 setb AVSS 2f
C2 resetb AVSS 2f
C3 xp AVSS 1f
C4 xn AVSS 1f

.ends sigil_comp
