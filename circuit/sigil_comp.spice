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
* The spare input of the q gate is tied high to match the three-input qb gate.
XM11 q setd AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58  ;* sized to charge the 100 fF hold capacitor through the pass gate within the pulse
XM12 q qb AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13 q AVDD AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM14 q setd dn1 AVSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM15 dn1 qb dn2 AVSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM16 dn2 AVDD AVSS AVSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

XM31 qb resetd AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM32 qb q AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM33 qb rstb AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM34 qb resetd qbn1 AVSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM35 qbn1 q qbn2 AVSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM36 qbn2 rstb AVSS AVSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* DECISION HOLD
* D is held on a capacitor with a weak keeper, not in a latch, and the pass gate from the set-reset latch is
* open only for a pulse of about 8 ns (tt) that starts when the stage has decided. D never shows the
* set-reset latch's old state, and whatever the stage and that latch do later in the strobe no longer
* reaches D. Why: the transient solver takes steps of 0.7 to 4 ns across the clock generator's strobe-end
* chain, far longer than a latch's own regeneration, and a latch that holds through such a step can come out
* of it in its other state. D taken straight from the set-reset latch flipped so 1 to 4 times in a conversion
* at tt and up to 8 times at ss_cold; a static output latch that closed as STB fell flipped the same way.
* The held node is anchored by its capacitor: 100 fF over a 4 ns step is 25 uS, against a keeper of 7.4 uA at
* most (ff_hot), so no step can move it by more than about 0.3 V.
XM80 decided setd AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM81 decided resetd AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM82 decided setd decn AVSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM83 decn resetd AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM84 dec1 decided AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM85 dec1 decided AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM86 dec2 dec1 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM87 dec2 dec1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pulse end: decided through an RC (res_high_po and MIM, tracking the passives); open is high until it expires
XR80 dec1 dramp AVSS sky130_fd_pr__res_high_po w=0.35 l=45   ;* about 45 kOhm on 0.15 pF
XC81 dramp AVSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XM76 dlate dramp AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ;* long channel limits the crowbar current on the ramp
XM77 dlate dramp AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM78 open dlate AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM79 open dlate AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* leb = NAND(STB, dec2, open)
XM88 leb STB AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM89 leb dec2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM74 leb open AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM90 leb STB len AVSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM91 len dec2 len2 AVSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM75 len2 open AVSS AVSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM92 le leb AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM93 le leb AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pass gate from q; long nfet, so a q that differs from dl leaks little into the held node at ff_hot
XM94 q le dl AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM95 q leb dl AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC80 dl AVSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7   ;* about 100 fF
* dlb = NAND(dl, rstb): RST forces D low at once and clears dl through the keeper within the reset cycle
XM96 dlb dl AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM97 dlb rstb AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM98 dlb dl dln AVSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM99 dln rstb AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* weak keeper from dlb to dl: replaces leakage only, and the pass gate overrides it
XM100 dl dlb AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM101 dl dlb AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output drivers
XM104 D dlb AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58  ;* 50 fF load in about 1 ns at ss_cold
XM105 D dlb AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM106 DB D AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM107 DB D AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sigil_comp
