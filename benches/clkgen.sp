sigil_clkgen block bench: phase gaps, early phases, boost, strobe, divider, enable and supply current

.param tcyc=976.6n tclk=100n

* SUPPLIES
Vavdd AVDD 0 {vdd}
Vcomp vcomp 0 {vdd}
Vcm vcm_node 0 {vcm}

* CONTROL INPUTS
* EN rises in the first cycle, RST is released just after the second CLK rise and EN falls again in the seventh
* cycle, leaving two cycles with EN low while CLK keeps running.
Vclk clk_src 0 PULSE(0 {vdd} {tclk} 2n 2n {tcyc/2-2n} {tcyc})
Ven en_src 0 PWL(0 0 0.3u 0 0.302u {vdd} {tclk+6*tcyc+200n} {vdd} {tclk+6*tcyc+202n} 0)
Vrst rst_src 0 PWL(0 {vdd} {tclk+tcyc+5n} {vdd} {tclk+tcyc+7n} 0)
XRclk clk_src CLK 0 sky130_fd_pr__res_high_po w=1.41 l=3.5
XRen en_src EN 0 sky130_fd_pr__res_high_po w=1.41 l=3.5
XRrst rst_src RST 0 sky130_fd_pr__res_high_po w=1.41 l=3.5

* DEVICE UNDER TEST
Xdut AVDD 0 CLK EN RST P1 P1B P1E P1EB P2 P2B P2E P2EB CH CHB BOOST STB sigil_clkgen

* LOADS
* Phase lines 150 fF, chopper lines 300 fF (the gates of the OTA's three chopper sets), boost line 100 fF, and
* the comparator itself on STB (own supply).
XC1 P1 0 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XC2 P1B 0 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XC3 P1E 0 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XC4 P1EB 0 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XC5 P2 0 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XC6 P2B 0 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XC7 P2E 0 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XC8 P2EB 0 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XC9 CH 0 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
XC10 CHB 0 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
XC11 BOOST 0 sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
Xcomp vcomp 0 vcm_node vcm_node STB RST d_out db_out sigil_comp


.tran 1n {tclk+9*tcyc}

.control
save v(AVDD) v(CLK) v(EN) v(RST) v(P1) v(P2) v(P1E) v(P2E) v(P1B) v(P2B) v(CH) v(CHB) v(BOOST) v(STB) i(Vavdd)
run
let tcyc = 976.6e-9
let tclk = 100e-9
meas tran vsup find v(AVDD) at=1n
let mid = vsup/2
let lo = 0.1*vsup
let hi = 0.9*vsup

* gaps and early phases over two cycles
let ta = tclk + 3*tcyc + 50e-9
meas tran p1e_f1 when v(P1E)=mid fall=1 from=$&ta
meas tran p1_f1 when v(P1)=mid fall=1 from=$&ta
meas tran p2_r1 when v(P2)=mid rise=1 from=$&ta
meas tran p2e_r1 when v(P2E)=mid rise=1 from=$&ta
meas tran p2e_f1 when v(P2E)=mid fall=1 from=$&ta
meas tran p2_f1 when v(P2)=mid fall=1 from=$&ta
meas tran p1_r1 when v(P1)=mid rise=1 from=$&ta
meas tran p1e_r1 when v(P1E)=mid rise=1 from=$&ta
meas tran stb_r1 when v(STB)=mid rise=1 from=$&ta
meas tran stb_f1 when v(STB)=mid fall=1 from=$&stb_r1
meas tran boost_r1 when v(BOOST)=mid rise=1 from=$&ta
meas tran boost_f1 when v(BOOST)=mid fall=1 from=$&ta
let tb = ta + tcyc
meas tran p1e_f2 when v(P1E)=mid fall=1 from=$&tb
meas tran p1_f2 when v(P1)=mid fall=1 from=$&tb
meas tran p2_r2 when v(P2)=mid rise=1 from=$&tb
meas tran p2e_f2 when v(P2E)=mid fall=1 from=$&tb
meas tran p2_f2 when v(P2)=mid fall=1 from=$&tb
meas tran p1_r2 when v(P1)=mid rise=1 from=$&tb
meas tran boost_r2 when v(BOOST)=mid rise=1 from=$&tb
meas tran boost_f2 when v(BOOST)=mid fall=1 from=$&tb

let gap_a1 = p2_r1 - p1_f1
let gap_b1 = p1_r1 - p2_f1
let gap_a2 = p2_r2 - p1_f2
let gap_b2 = p1_r2 - p2_f2
let gap_min_ns = min(min(gap_a1, gap_b1), min(gap_a2, gap_b2)) * 1e9
let gap_max_ns = max(max(gap_a1, gap_b1), max(gap_a2, gap_b2)) * 1e9
let early_min_ns = min(min(p1_f1 - p1e_f1, p2_f1 - p2e_f1), min(p1_f2 - p1e_f2, p2_f2 - p2e_f2)) * 1e9
let boost_ns = max(boost_f1 - boost_r1, boost_f2 - boost_r2) * 1e9
let boost_min_ns = min(boost_f1 - boost_r1, boost_f2 - boost_r2) * 1e9
let early_rise_lag_ns = min(p1e_r1 - p1_r1, p2e_r1 - p2_r1) * 1e9
let boost_start_ns = (boost_r1 - p2_r1) * 1e9

* strobe order: after P2E falls, before the next P2 rises
let stb_ok = (stb_r1 gt p2e_f1) * (stb_r1 lt p1_r1) * (stb_f1 lt p2_r2)

* supply current over two cycles, both chopper states
let t1 = tclk + 3*tcyc
let t2 = tclk + 5*tcyc
meas tran iavg avg i(Vavdd) from=$&t1 to=$&t2
let iclk_ua = -iavg * 1e6

* chopper divider: alternates in mid P2, cleared during reset
let k = 2
let ch_alt = 1
let tprev = tclk + 1.75*tcyc
meas tran chprev find v(CH) at=$&tprev
while k lt 6
  let tnow = tclk + (k + 0.75)*tcyc
  meas tran chnow find v(CH) at=$&tnow
  let ch_alt = ch_alt * (abs(chnow - chprev) gt hi)
  let chprev = chnow
  let k = k + 1
end

* edges per cycle, from the first cycle after RST is released to EN falling
* CH is counted at 10, 50 and 90 % of the supply, so a runt that crosses any of them adds an edge.
let npts = length(time)
let tstep = time[1,npts-1]
let npts1 = npts - 1
let ch_lo = v(CH) gt lo
let ch_mid = v(CH) gt mid
let ch_hi = v(CH) gt hi
let stb_mid = v(STB) gt mid
let edge_lo = abs(ch_lo[1,npts-1] - ch_lo[0,npts-2])
let edge_mid = abs(ch_mid[1,npts-1] - ch_mid[0,npts-2])
let edge_hi = abs(ch_hi[1,npts-1] - ch_hi[0,npts-2])
let stb_rise = (stb_mid[1,npts-1] - stb_mid[0,npts-2]) gt 0
let ch_edges = 0
let ch_edges_ok = 1
let stb_edges_ok = 1
let k = 1
while k lt 7
  let tw1 = tclk + k*tcyc
  let tw2 = tclk + (k + 1)*tcyc
  if k eq 6
    let tw2 = tclk + 6*tcyc + 200e-9
  end
  let window = (tstep ge tw1) * (tstep lt tw2)
  let n_lo = floor(mean(edge_lo * window) * npts1 + 0.5)
  let n_mid = floor(mean(edge_mid * window) * npts1 + 0.5)
  let n_hi = floor(mean(edge_hi * window) * npts1 + 0.5)
  let n_stb = floor(mean(stb_rise * window) * npts1 + 0.5)
  let ch_edges = ch_edges + n_mid
  let ch_edges_ok = ch_edges_ok * (n_lo eq 1) * (n_mid eq 1) * (n_hi eq 1)
  if k gt 1
    let stb_edges_ok = stb_edges_ok * (n_stb eq 1)
  end
  let k = k + 1
end

* break-before-make: the higher of CH and CHB never leaves the top of the supply
let tbm1 = tclk + tcyc
let tbm2 = tclk + 6*tcyc + 200e-9
let ch_top = (v(CH) + v(CHB) + abs(v(CH) - v(CHB))) / 2
meas tran ch_top_min min ch_top from=$&tbm1 to=$&tbm2
let ch_break_pct = 100 * ch_top_min / vsup

* chopper edge after the strobe has ended, and before the next P2
meas tran ch_e1 when v(CH)=mid cross=1 from=$&stb_r1
let ch_lag_ns = (ch_e1 - stb_r1) * 1e9
let ch_lead_ns = (p2_r2 - ch_e1) * 1e9
let stb_width_ns = (stb_f1 - stb_r1) * 1e9
let stb_to_ch_ns = (ch_e1 - stb_f1) * 1e9

let tr1 = 0.35e-6
let tr2 = tclk + tcyc
meas tran ch_rst_max max v(CH) from=$&tr1 to=$&tr2
let t3 = 0
let t4 = tclk + 2*tcyc - 20e-9
meas tran stb_rst_max max v(STB) from=$&t3 to=$&t4
let rst_ok = (ch_rst_max lt lo) * (stb_rst_max lt lo)

* EN low freezes every output, CLK still running
let t5 = tclk + 6*tcyc + 300e-9
let t6 = tclk + 9*tcyc
meas tran f_p1 min v(P1) from=$&t5 to=$&t6
meas tran f_p1e min v(P1E) from=$&t5 to=$&t6
meas tran f_p2 max v(P2) from=$&t5 to=$&t6
meas tran f_p2e max v(P2E) from=$&t5 to=$&t6
meas tran f_ch max v(CH) from=$&t5 to=$&t6
meas tran f_boost max v(BOOST) from=$&t5 to=$&t6
meas tran f_stb max v(STB) from=$&t5 to=$&t6
meas tran ioff avg i(Vavdd) from=$&t5 to=$&t6
let en_freeze_ok = (f_p1 gt hi) * (f_p1e gt hi) * (f_p2 lt lo) * (f_p2e lt lo) * (f_ch lt lo) * (f_boost lt lo) * (f_stb lt lo)
let iclk_off_ua = -ioff * 1e6

echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "early_min_ns = $&early_min_ns"
echo "early_rise_lag_ns = $&early_rise_lag_ns"
echo "boost_ns = $&boost_ns"
echo "boost_min_ns = $&boost_min_ns"
echo "boost_start_ns = $&boost_start_ns"
echo "iclk_ua = $&iclk_ua"
echo "iclk_off_ua = $&iclk_off_ua"
echo "stb_ok = $&stb_ok"
echo "ch_alt = $&ch_alt"
echo "ch_edges = $&ch_edges"
echo "ch_edges_ok = $&ch_edges_ok"
echo "stb_edges_ok = $&stb_edges_ok"
echo "ch_break_pct = $&ch_break_pct"
echo "ch_lag_ns = $&ch_lag_ns"
echo "ch_lead_ns = $&ch_lead_ns"
echo "stb_width_ns = $&stb_width_ns"
echo "stb_to_ch_ns = $&stb_to_ch_ns"
echo "rst_ok = $&rst_ok"
echo "en_freeze_ok = $&en_freeze_ok"
.endc

.include cpu.inc
.end
