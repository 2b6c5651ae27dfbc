.subckt sigil_ota AVDD AVSS INP INN OUT CH CHB BOOST VBN VBNC VBP VBPC PD

* LOGIC INVERTERS
XIBP boostb BOOST AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XIBN boostb BOOST AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPP pdb PD AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XIPN pdb PD AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT CHOPPER
* Four equal pfet_01v8_lvt switches with symmetric diffusions, so the charge injected at a chopper edge cancels on each input.
XCI1 INP CH gate1 AVDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=3 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ 690 Ohm at ss_cold, 0.9 V
XCI2 INN CH gate2 AVDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=3 ad=6.96 as=6.96 pd=49.16 ps=49.16
XCI3 INN CHB gate1 AVDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=3 ad=6.96 as=6.96 pd=49.16 ps=49.16
XCI4 INP CHB gate2 AVDD sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=3 ad=6.96 as=6.96 pd=49.16 ps=49.16

* INPUT PAIR AND TAIL
XM1 fold1 gate1 tail AVSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ gm/ID 22 at L 0.5 (nfet_01v8, tt table), 26 at ss_cold
XM2 fold2 gate2 tail AVSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
XMT tail VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 10 N units, 50 uA, gm/ID 12.8 at L 2 (nfet_01v8, tt table)

* FOLDING SOURCES
XMP1 fold1 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 10 P units, 50 uA, gm/ID 9.6 at L 2 (pfet_01v8, tt table)
XMP2 fold2 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* SLEW BOOST
* Boost ratio 3 and not 2, because the bias falls to about 0.55 of its tt current at ss_cold and the slew current must stay above 70 uA.
XBT tailboost VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 20 N units, 100 uA
XBTS tail BOOST tailboost AVSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XBP1 foldboost1 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ 20 P units, 100 uA
XBP2 foldboost2 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
XBPS1 fold1 boostb foldboost1 AVDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XBPS2 fold2 boostb foldboost2 AVDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* FOLDING CHOPPER
XCP1 fold1 CH pcas1 AVDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 16 mV drop at ss_hot
XCP2 fold2 CH pcas2 AVDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCP3 fold1 CHB pcas2 AVDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCP4 fold2 CHB pcas1 AVDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* CASCODES
XPC1 mirror VBPC pcas1 AVDD sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ 20 P cascode units at 25 uA, gm/ID 17 at L 0.5 (pfet_01v8, tt table), quarter density leaves the P units 0.27 V at ss_hot
XPC2 OUT VBPC pcas2 AVDD sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
XNC1 mirror VBNC ncas1 AVSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 10 N cascode units at 25 uA, gm/ID 20 at L 0.5 (nfet_01v8, tt table), half density for mirror headroom
XNC2 OUT VBNC ncas2 AVSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* MIRROR CHOPPER
XCN1 ncas1 CHB nbot1 AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 mV drop at ss_hot
XCN2 ncas2 CHB nbot2 AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCN3 ncas1 CH nbot2 AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCN4 ncas2 CH nbot1 AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS MIRROR
XMN1 nbot1 mirror AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 5 N units, 25 uA, same density as the tail
XMN2 nbot2 mirror AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* POWER-DOWN CLAMPS
* The PMOS side is pulled to AVDD and the NMOS side to AVSS. No clamp conducts as long as the bias holds every source and cascode off.
XPD1 tail pdb AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD2 fold1 pdb AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD3 fold2 pdb AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD4 mirror PD AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD5 nbot1 PD AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD6 nbot2 PD AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD7 OUT pdb INP AVDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks OUT at VCM

.ends sigil_ota
