* CELLS
* Every PMOS has L of at least 0.25 um. At ff_hot pfet_01v8 at L 0.15 leaks about 220 nA per um of width,
* which alone would take the power-down current past its limit.
.subckt sigil_clkgen_inv A Y VDD VSS wn=0.42 wp=0.84 l=0.15 lp=0.25
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends sigil_clkgen_inv

* Input A is the upper device of the stack.
.subckt sigil_clkgen_nand2 A B Y VDD VSS wn=0.84 wp=0.84
XMNA Y A mid VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB mid B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends sigil_clkgen_nand2

.subckt sigil_clkgen_nand3 A B C Y VDD VSS wn=1.26 wp=0.84
XMNA Y A mid1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB mid1 B mid2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNC mid2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends sigil_clkgen_nand3

* Input A is the device next to the output in the PMOS stack.
.subckt sigil_clkgen_nor2 A B Y VDD VSS wn=0.42 wp=1.68
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA Y A mid VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB mid B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends sigil_clkgen_nor2

* Held latch for the chopper divider and the strobe flop: a pass gate onto a capacitor with a weak keeper,
* transparent while G is high; CLRB low forces Q = 0 at once and clears the held node through the keeper.
* The transient solver steps across the clock generator's RC-timed edges in 0.7 to 4 ns, far longer than a
* latch regenerates, and static NAND latches came out of such steps in their other state (CH missed or
* doubled an edge in 1 to 4 of 128 cycles, and a strobe was lost). 100 fF over a 4 ns step is 25 uS against
* a keeper of 7.4 uA at most (ff_hot), so no step moves the held node by more than about 0.3 V. A keeper of
* L = 20 left no operating point at ss_cold.
.subckt sigil_clkgen_hold D G CLRB Q QB VDD VSS
Xgb G gb VDD VSS sigil_clkgen_inv
XMN D G s VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58   ;* long nfet for low leakage at ff_hot
XMP D gb s VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XC s VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7   ;* about 100 fF
Xsb s CLRB sb VDD VSS sigil_clkgen_nand2
XMKP s sb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ;* keeper replaces leakage only
XMKN s sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Q and QB each charge the next stage's 100 fF through its pass gate; with minimum inverters and pass gates CH
* came 7 ns later than from the static latch at ss_cold, 2 to 5 ns with these.
Xq sb Q VDD VSS sigil_clkgen_inv wn=1 wp=2
Xqb Q QB VDD VSS sigil_clkgen_inv wn=1 wp=2
.ends sigil_clkgen_hold

* RC delay, non-inverting. A res_high_po and a MIM capacitor set it, so it tracks the passives and not the
* transistor corner. The receiving inverter has a long channel to limit its crowbar current on the slow ramp.
.subckt sigil_clkgen_delay A Y VDD VSS rlen=100 cside=7
Xdrive A drive VDD VSS sigil_clkgen_inv wn=0.42 wp=0.84
XR drive ramp VSS sky130_fd_pr__res_high_po w=0.35 l={rlen}
XC ramp VSS sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}
Xsense ramp Y VDD VSS sigil_clkgen_inv wn=0.42 wp=1 l=0.5 lp=0.5
.ends sigil_clkgen_delay

.subckt sigil_clkgen AVDD AVSS CLK EN RST P1 P1B P1E P1EB P2 P2B P2E P2EB CH CHB BOOST STB

* CLOCK GATING
* CLK enters one NAND only, on the lower device, so nothing behind it moves while EN is low.
Xenb EN enb AVDD AVSS sigil_clkgen_inv
Xclkn EN CLK clkn AVDD AVSS sigil_clkgen_nand2
Xclkp clkn clkp AVDD AVSS sigil_clkgen_inv
Xp2req clkp enb p2req AVDD AVSS sigil_clkgen_nor2
Xp1req p2req p1req AVDD AVSS sigil_clkgen_inv

* NON-OVERLAP CORE
* a1 and a2 are the early phases. Each main phase follows its early phase up at once and down one early delay
* later, and the other side is released one gap delay after that.
Xa1 p2req p2hold a1 AVDD AVSS sigil_clkgen_nor2
Xa2 p1req p1hold a2 AVDD AVSS sigil_clkgen_nor2

Xd1e a1 a1e AVDD AVSS sigil_clkgen_delay rlen=60 cside=7   ;* early lead of 5 ns at tt, 4 ns at ff_hot
Xd1g a1e a1g AVDD AVSS sigil_clkgen_delay rlen=100 cside=7   ;* gap of 8 ns at tt, 6 to 12.5 ns over corners
Xd2e a2 a2e AVDD AVSS sigil_clkgen_delay rlen=60 cside=7
Xd2g a2e a2g AVDD AVSS sigil_clkgen_delay rlen=100 cside=7

Xn1 a1 a1e n1 AVDD AVSS sigil_clkgen_nor2
Xn2 a2 a2e n2 AVDD AVSS sigil_clkgen_nor2
Xp1i n1 p1i AVDD AVSS sigil_clkgen_inv
Xp2i n2 p2i AVDD AVSS sigil_clkgen_inv

Xh1n a1 a1g h1n AVDD AVSS sigil_clkgen_nor2
Xh2n a2 a2g h2n AVDD AVSS sigil_clkgen_nor2
Xp1hold h1n p1hold AVDD AVSS sigil_clkgen_inv
Xp2hold h2n p2hold AVDD AVSS sigil_clkgen_inv

* The early phases rise only once their main phase is up.
Xe1n a1 p1i e1n AVDD AVSS sigil_clkgen_nand2
Xe2n a2 p2i e2n AVDD AVSS sigil_clkgen_nand2
Xe1 e1n e1 AVDD AVSS sigil_clkgen_inv
Xe2 e2n e2 AVDD AVSS sigil_clkgen_inv

* PHASE DRIVERS
* Sized for 150 fF each.
XoP1 n1 P1 AVDD AVSS sigil_clkgen_inv wn=1.5 wp=3
XoP1B p1i P1B AVDD AVSS sigil_clkgen_inv wn=1.5 wp=3
XoP2 n2 P2 AVDD AVSS sigil_clkgen_inv wn=1.5 wp=3
XoP2B p2i P2B AVDD AVSS sigil_clkgen_inv wn=1.5 wp=3
XoP1E e1n P1E AVDD AVSS sigil_clkgen_inv wn=1.5 wp=3
XoP1EB e1 P1EB AVDD AVSS sigil_clkgen_inv wn=1.5 wp=3
XoP2E e2n P2E AVDD AVSS sigil_clkgen_inv wn=1.5 wp=3
XoP2EB e2 P2EB AVDD AVSS sigil_clkgen_inv wn=1.5 wp=3

* STROBE
* High from the fall of P2E into the start of P1, so the comparator decides in the gap before P1.
* A strobe needs RST low now and at the middle of the previous cycle, which gates off the strobe that ends the
* reset cycle without racing the release of RST at the CLK edge. The master is open in P1E and the slave in P2E,
* so the gap and both early delays lie between them at every corner. A master on a level and a slave on its own
* delayed copy raced in the first cut.
Xrstn RST rstn AVDD AVSS sigil_clkgen_inv
* Both are held nodes: as static NAND latches, a strobe was lost once in a conversion at ss_hot.
Xsm rstn e1 EN okm okmb AVDD AVSS sigil_clkgen_hold
Xss okm e2 EN okq rstheld AVDD AVSS sigil_clkgen_hold
Xstbok RST rstheld stbok AVDD AVSS sigil_clkgen_nor2
* The strobe waits for the P2E line itself to fall, so the input node is open before the comparator samples.
Xp2elow P2E p2elow AVDD AVSS sigil_clkgen_inv

* The strobe ends 20 to 40 ns after P1E rises, well after the decision and before the chopper toggles. The
* comparator is then precharged and its set-reset latch alone holds D, with no path from OUT. With the strobe
* held until CLK fell, the latched comparator came out of the transient step that held the chopper edge in its
* other state, in 2 of 16 cycles at tt.
Xd1s e1 e1mid AVDD AVSS sigil_clkgen_delay rlen=90 cside=12
Xstbendn e1 e1mid stbendn AVDD AVSS sigil_clkgen_nand2
Xstbgon stbok stbendn stbgon AVDD AVSS sigil_clkgen_nand2
Xstbgo stbgon stbgo AVDD AVSS sigil_clkgen_inv
Xstbn clkp p2elow stbgo stbn AVDD AVSS sigil_clkgen_nand3
XoSTB stbn STB AVDD AVSS sigil_clkgen_inv wn=0.84 wp=1.68

* BOOST PULSE
* The ramp is cleared outside P2, so the width does not depend on the clock. The sense inverter trips near the
* nfet threshold, which is a larger part of VDD at the slow corners and lengthens the pulse where the OTA is
* slowest. The OTA kicks OUT by about 2 % of a full-scale step as the boost ends, so a longer pulse stops paying
* beyond about 180 ns at ss_cold.
Xbdrive n2 bdrive AVDD AVSS sigil_clkgen_inv
XRb bdrive bramp AVSS sky130_fd_pr__res_high_po w=0.35 l=600   ;* 126 ns at tt, 165 to 181 ns at the ss corners
XCb bramp AVSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XMbclr bramp n2 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbsense bramp n2late AVDD AVSS sigil_clkgen_inv wn=2 wp=0.42 l=0.5 lp=2
Xn2lateb n2late n2lateb AVDD AVSS sigil_clkgen_inv
Xbn n2 n2lateb boostb AVDD AVSS sigil_clkgen_nor2
Xb boostb boostn AVDD AVSS sigil_clkgen_inv
XoBOOST boostn BOOST AVDD AVSS sigil_clkgen_inv wn=1 wp=2

* CHOPPER DIVIDER
* The master is open in P2 and the slave in the late part of P1E, so the two are never open together. The slave
* opens 50 to 110 ns after P1E rises, because a chopper edge while the comparator is still deciding kicks OUT
* through the OTA. The slow corners need up to 20 ns for a 1 mV decision.
* RST or EN low clears the slave to CH = 0. The master is cleared by EN alone and loads CH = 1 in the P2 of the
* reset cycle, so CH toggles in the first cycle after RST is released.
Xclrb RST enb clrb AVDD AVSS sigil_clkgen_nor2
Xd1c e1 e1late AVDD AVSS sigil_clkgen_delay rlen=250 cside=12
Xchopn e1 e1late chopn AVDD AVSS sigil_clkgen_nand2
Xchop chopn chop AVDD AVSS sigil_clkgen_inv
Xdm qb p2i EN mq mqb AVDD AVSS sigil_clkgen_hold
Xds mq chop clrb q qb AVDD AVSS sigil_clkgen_hold

* CHOPPER DRIVERS
* Break-before-make with both lines high in the overlap. The input and folding choppers are pfets, so every one
* of them is then off and INP is never shorted to INN, which would pull SUM towards VCM and move integrator
* charge. The nfet mirror chopper then has all four switches on for that moment, which only averages the two
* mirror currents. Each line falls only once the other is sensed high.
Xchn q chblow chn AVDD AVSS sigil_clkgen_nor2
Xchbn qb chlow chbn AVDD AVSS sigil_clkgen_nor2
XoCH chn CH AVDD AVSS sigil_clkgen_inv wn=2 wp=4
XoCHB chbn CHB AVDD AVSS sigil_clkgen_inv wn=2 wp=4
Xchsense CH chlow AVDD AVSS sigil_clkgen_inv wn=0.42 wp=3 l=1   ;* weak nfet, so a line reads high only near AVDD
Xchbsense CHB chblow AVDD AVSS sigil_clkgen_inv wn=0.42 wp=3 l=1

.ends sigil_clkgen
