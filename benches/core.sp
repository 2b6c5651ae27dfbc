SIGIL drawn OTA core, loop gain in the integration phase
.include ../circuit/sigil_bias.spice

.param ch=0 boost=0 vprobe=0 iprobe=0

* SUPPLIES
VDD AVDD 0 {vdd}
VSS AVSS 0 0
VCM VCM 0 {vcm}

* STATIC CONTROLS
VCH sch 0 {vdd*ch}
VCHB schb 0 {vdd*(1-ch)}
VBST sboost 0 {vdd*boost}
VLO slo 0 0
RCH sch CH 1k
RCHB schb CHB 1k
RBOOST sboost BOOST 1k
RPD slo PD 1k

* CORE AND ITS BIAS
XBIAS AVDD AVSS PD VBN VBNC VBP VBPC sigil_bias
XOTA AVDD AVSS VCM SUM OUT CH CHB BOOST VBN VBNC VBP VBPC PD sigil_ota

* FEEDBACK CAPACITOR
* Sixteen units as in the switch network, 28 pF at tt.
XCF0 SUM OUTF sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43
XCF1 SUM OUTF sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43
XCF2 SUM OUTF sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43
XCF3 SUM OUTF sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43
XCF4 SUM OUTF sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43
XCF5 SUM OUTF sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43
XCF6 SUM OUTF sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43
XCF7 SUM OUTF sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43
XCF8 SUM OUTF sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43
XCF9 SUM OUTF sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43
XCF10 SUM OUTF sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43
XCF11 SUM OUTF sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43
XCF12 SUM OUTF sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43
XCF13 SUM OUTF sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43
XCF14 SUM OUTF sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43
XCF15 SUM OUTF sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43

* INPUT NODE
* Sensor, arrays and wiring, 15 pF at tt, behind the SUM switch held on (about 300 Ohm at ss_cold).
XSW NIN AVSS SUM AVDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=4 ad=8.7 as=11.6 pd=64.4 ps=85.8
XCIN0 NIN AVSS sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
XCIN1 NIN AVSS sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
XCIN2 NIN AVSS sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
XCIN3 NIN AVSS sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
XCIN4 NIN AVSS sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
XCIN5 NIN AVSS sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
XCIN6 NIN AVSS sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
XCIN7 NIN AVSS sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
XCIN8 NIN AVSS sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9

* MINIMUM LOAD ON SUM
XCMIN0 SUM AVSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCMIN1 SUM AVSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* COMPARATOR INPUT
XCMP OUTF AVSS sky130_fd_pr__cap_mim_m3_1 w=3.012 l=3.012

* LOOP BREAK
* The loop is broken at the output pin, with the whole network of the integration phase on one side
* and the core on the other, so no ideal element touches the core's input or inner nodes.
* OUT is the high-impedance side, where one series voltage would misread the gain, so a voltage
* and a current injection at the same point are combined as in Tian's method, which holds whatever
* the impedances on either side.
VPROBE OUT OUTF dc 0 ac {vprobe}
IPROBE 0 OUTF dc 0 ac {iprobe}

* DC CLOSURE
* No DC path exists around Cf in the integration phase. This inductor closes one from the network
* side of the probe to the input node, a short at DC and open from far below every crossover.
LDC OUTF NIN 1e9

* OPERATING POINT
* The beta multiplier also has a state with no current. At ss_cold Newton did not converge in its
* default 100 iterations and ngspice fell back on a transient operating point, in which the inductor
* is no short. The guesses steer Newton to the started state (the VBN and VBP of a power-up transient),
* the larger limit lets it converge with the boost on, and each case below checks the closure.
.option itl1=1000
.nodeset v(vbn)=0.72 v(vbnc)=0.92 v(vbp)={vdd-1.27} v(vbpc)={vdd-1.37}
.nodeset v(out)={vcm} v(outf)={vcm} v(nin)={vcm} v(sum)={vcm}

.control
set noaskquit
let pm_worst = 1000
let closed = 1

* FOUR LOOP CASES
foreach boost_level 0 1
  foreach chop 0 1
    alterparam ch = $chop
    alterparam boost = $boost_level

    reset
    op
    let closure_mv = 1000*abs(v(outf) - v(nin))
    if closure_mv > 1
      echo no DC closure: OUTF and NIN differ by $&closure_mv mV
      let closed = 0
    end
    destroy all

    alterparam vprobe = 1
    alterparam iprobe = 0
    reset
    ac dec 20 10 1e9
    set voltage_plot = $curplot
    let tv = -v(out)/v(outf)

    alterparam vprobe = 0
    alterparam iprobe = 1
    reset
    ac dec 20 10 1e9
    let ia = i(vprobe)
    let ti = -ia/(ia + 1)

    let tv = {$voltage_plot}.tv
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    meas ac unity when loop_db=0 fall=last
    meas ac phase find loop_deg at=unity
    let pm = 180 + phase
    let unity_mhz = unity/1e6
    echo pm_boost{$boost_level}_ch{$chop}_deg = $&pm
    echo unity_boost{$boost_level}_ch{$chop}_mhz = $&unity_mhz
    if pm < pm_worst
      let pm_worst = pm
    end
    destroy all
  end
end

* A case without its DC closure voids the run.
if closed = 1
  echo pm_deg = $&pm_worst
end
.endc
.include cpu.inc
.end
