.subckt sigil_bias AVDD AVSS PD VBN VBNC VBP VBPC

* BETA MULTIPLIER
* The N diode is a cascoded copy of the OTA's N unit, so VBN carries the unit current at the unit's own drain voltage.
* The P diode is left without a cascode because a cascode gate in the loop gives a second stable state near zero current. The OTA's P units then carry about 2.5 % less than its N units.
XMP3 VBN VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ P unit, gm/ID 9.6 at L 2 (pfet_01v8, tt table)
XMN1C VBN VBNC na AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ N cascode unit
XMN1 na VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ N unit, gm/ID 12.8 at L 2 (nfet_01v8, tt table)

XMP4 VBP VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ P unit
XMN2A VBP VBN nr AVSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4 N units, gm/ID 19 at L 2 (nfet_01v8, tt table)
XMN2B VBP VBN nr AVSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2C VBP VBN nr AVSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2D VBP VBN nr AVSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB nr AVSS AVSS sky130_fd_pr__res_high_po w=1.41 l=60.4 $ 14 kOhm, I_U = 5.0 uA at tt; the kit draws only its standard widths, so 1.41 um at the length that keeps w = 1, l = 42.5

* CASCODE GATES
* A res_high_po drop under each cascode copy sets the unit drains near 0.25 V from the rails. The drop is I R like the core's own, so it rises with temperature as the units' saturation voltage does.
* The quarter-current sources are four units in series because narrow devices missed the unit current by up to 36 %.
XMP5A p1 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four P units in series, 1.25 uA
XMP5B p2 VBP p1 AVDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP5C p3 VBP p2 AVDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP5D VBNC VBP p3 AVDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN5 VBNC VBNC nc AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter N cascode unit
XRNC nc AVSS AVSS sky130_fd_pr__res_high_po w=0.35 l=205 $ N unit drain 0.25 V at tt, 0.19 V at ss_cold

XRPC AVDD pc AVSS sky130_fd_pr__res_high_po w=0.35 l=265 $ P unit drain 0.27 V below AVDD at tt, 0.20 V at ss_cold
XMP6 VBPC VBPC pc AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter P cascode unit
XMN6A VBPC VBN n3 AVSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four N units in series, 1.25 uA
XMN6B n3 VBN n2 AVSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN6C n2 VBN n1 AVSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN6D n1 VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* START-UP
* With the loop off VBPC floats near AVDD, so XMS1 draws current through the P diode into VBN until XMN6 pulls VBPC down. Running, VBPC stays below VBP and close to VBN, so XMS1 is off.
XMS1 VBP VBPC ns AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, so the kick still lifts VBN past threshold at ss_cold
XMS2 ns pdb VBN AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ open in power-down

* POWER-DOWN
XIPP pdb PD AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small off width on AVDD
XIPN pdb PD AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDN VBN PD AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDNC VBNC PD AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDP VBP pdb AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDPC VBPC pdb AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sigil_bias
