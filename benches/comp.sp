sigil_comp block bench: decision time, supply current and reset

.param tcyc=976.6n tstb=200n od=1m

* SUPPLIES
Vavdd AVDD 0 {vdd}
Vinp inp_src 0 {vcm}

* INPUT SEQUENCE
* Cycle 0 strobes during reset, cycles 1 to 4 alternate the sign of the 1 mV overdrive, cycle 5 decides D = 1
* and reset is asserted while the strobe is still high, cycle 6 strobes again with reset held.
Vinn inn_src 0 PWL(0 {vcm-od} {tstb+1.7*tcyc} {vcm-od} {tstb+1.7*tcyc+5n} {vcm+od}
+ {tstb+2.7*tcyc} {vcm+od} {tstb+2.7*tcyc+5n} {vcm-od}
+ {tstb+3.7*tcyc} {vcm-od} {tstb+3.7*tcyc+5n} {vcm+od}
+ {tstb+4.7*tcyc} {vcm+od} {tstb+4.7*tcyc+5n} {vcm-od})
Vstb stb_src 0 PULSE(0 {vdd} {tstb} 2n 2n {tcyc/2-2n} {tcyc})
Vrst rst_src 0 PWL(0 {vdd} {tstb+0.8*tcyc} {vdd} {tstb+0.8*tcyc+2n} 0
+ {tstb+5*tcyc+100n} 0 {tstb+5*tcyc+102n} {vdd})

* SOURCE IMPEDANCE
* Both inputs see about 1 kOhm and 1 pF. Without the capacitor the kickback through 1 kOhm alone moved INN by
* several mV during evaluation, which the OTA output with its feedback and load capacitance never does.
XRinp inp_src INP 0 sky130_fd_pr__res_high_po w=1.41 l=3.5
XRinn inn_src INN 0 sky130_fd_pr__res_high_po w=1.41 l=3.5
XCinp INP 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCinn INN 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRstb stb_src STB 0 sky130_fd_pr__res_high_po w=1.41 l=3.5
XRrst rst_src RST 0 sky130_fd_pr__res_high_po w=1.41 l=3.5

* DEVICE UNDER TEST AND PLATE-DRIVER LOADS
Xdut AVDD 0 INP INN STB RST D DB sigil_comp
XCd D 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdb DB 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.tran 0.2n {tstb+7*tcyc}

.control
save v(AVDD) v(STB) v(D) v(DB) i(Vavdd)
run
let tcyc = 976.6e-9
let tstb = 200e-9
meas tran vsup find v(AVDD) at=1n
let mid = vsup/2

* decision time, both signs
meas tran tstb1 when v(STB)=mid rise=2
meas tran td1 when v(D)=mid rise=1
meas tran tstb2 when v(STB)=mid rise=3
meas tran td2 when v(D)=mid fall=1
meas tran tstb3 when v(STB)=mid rise=4
meas tran td3 when v(D)=mid rise=2
meas tran tstb4 when v(STB)=mid rise=5
meas tran td4 when v(D)=mid fall=2
let tdec_pos = max(td1 - tstb1, td3 - tstb3)
let tdec_neg = max(td2 - tstb2, td4 - tstb4)
let tdec_ns = max(tdec_pos, tdec_neg) * 1e9

* A crossing outside its own strobe is a missed decision.
let late = (td1 - tstb1 gt 400e-9) + (td2 - tstb2 gt 400e-9) + (td3 - tstb3 gt 400e-9) + (td4 - tstb4 gt 400e-9)
let early = (td1 lt tstb1) + (td2 lt tstb2) + (td3 lt tstb3) + (td4 lt tstb4)
if late + early gt 0
  let tdec_ns = 1e3
end

* supply current over four toggling cycles
let t1 = tstb + tcyc - 50e-9
let t2 = tstb + 5*tcyc - 50e-9
meas tran iavg avg i(Vavdd) from=$&t1 to=$&t2
let icomp_ua = -iavg * 1e6

* reset checks
let t3 = tstb + 20e-9
let t4 = tstb + 0.8*tcyc
meas tran dmax0 max v(D) from=$&t3 to=$&t4
meas tran dbmin0 min v(DB) from=$&t3 to=$&t4
let t5 = tstb + 5*tcyc + 20e-9
let t6 = tstb + 5*tcyc + 90e-9
meas tran dpre min v(D) from=$&t5 to=$&t6
let t7 = tstb + 5*tcyc + 130e-9
let t8 = tstb + 7*tcyc
meas tran dmax1 max v(D) from=$&t7 to=$&t8
meas tran dbmin1 min v(DB) from=$&t7 to=$&t8
let rst_ok = (dmax0 lt 0.1*vsup) * (dbmin0 gt 0.9*vsup) * (dpre gt 0.9*vsup) * (dmax1 lt 0.1*vsup) * (dbmin1 gt 0.9*vsup)

let tpos_ns = tdec_pos * 1e9
let tneg_ns = tdec_neg * 1e9
echo "tdec_ns = $&tdec_ns"
echo "tdec_pos_ns = $&tpos_ns"
echo "tdec_neg_ns = $&tneg_ns"
echo "icomp_ua = $&icomp_ua"
echo "rst_ok = $&rst_ok"
.endc

.include cpu.inc
.end
