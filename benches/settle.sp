SIGIL integrator settling of both full-scale packets in both chopper states
.include ../circuit/sigil.spice

* Four runs: dC = +0.8 pF with D = 0 (OUT falls by (1.6 + 2.0) pF x VDRV) and dC = -0.8 pF with
* D = 1 (OUT rises by as much), each with one or two cycles between reset and the packet, so
* the packet meets both chopper states. Those cycles run with the drives at rest, and the last
* of them takes a known charge from CINJ that sets D for the packet. The drives come up during
* the packet's P1, and its P2 is stretched to 2.5 us so the final value is settled far below
* 0.1 %.
.param dc=0.8p
.param npre=1
.param inject=-1
.param refcode=100
.param basecode=0
.param tperiod=976.6n
.param thigh=488.3n
.param tstretch=2.5u
.param tpacket={3*tperiod}
.param treset={(3-npre)*tperiod+3n}
.param tend={tpacket+thigh+tstretch}

.include integrator.inc
.include sensor.inc

* CLOCK
* Three ordinary cycles, then the packet's P1 and its stretched P2, then one more P1 edge.
* The first cycle is always in reset, because the phase generator starts in its middle.
VCLK clk_src 0 pwl(0 0 2n {dvdd} {thigh} {dvdd} {thigh+2n} 0
+ {tperiod} 0 {tperiod+2n} {dvdd} {tperiod+thigh} {dvdd} {tperiod+thigh+2n} 0
+ {2*tperiod} 0 {2*tperiod+2n} {dvdd} {2*tperiod+thigh} {dvdd} {2*tperiod+thigh+2n} 0
+ {tpacket} 0 {tpacket+2n} {dvdd} {tpacket+thigh} {dvdd} {tpacket+thigh+2n} 0
+ {tend} 0 {tend+2n} {dvdd})

* DRIVES
* At VCM until the packet's P1, when the input node is held at VCM, then VDD and ground.
VDRVH vdrvh_src 0 pwl(0 {vcm} {tpacket+100n} {vcm} {tpacket+150n} {vdd})
VDRVL vdrvl_src 0 pwl(0 {vcm} {tpacket+100n} {vcm} {tpacket+150n} 0)

* DECISION CHARGE
* 0.3 pF stepped by 1 V in the P2 before the packet moves OUT by about 10 mV, well past the
* comparator's offset; inject = -1 raises OUT for D = 0, +1 lowers it for D = 1. The step
* back comes in the packet's P1, when the input node is on VCM.
VINJ inj_src 0 pwl(0 0 {2*tperiod+thigh+200n} 0 {2*tperiod+thigh+210n} {inject}
+ {tpacket+200n} {inject} {tpacket+210n} 0)
CINJ inj_src csc 0.3p

.include trim.inc

.tran 5n {tend+50n}

.control
set wr_singlescale
set wr_vecnames
save time v(out) v(sum) v(p1) v(p2) v(p2e) v(rst) v(ch) v(boost) v(stb) i(vproben)

* one run per packet sign and chopper state
set case = 0
foreach packet pos neg
  foreach pre 1 2
    strcmp is_neg $packet neg
    alterparam dc = 0.8p
    alterparam inject = -1
    if $is_neg = 0
      alterparam dc = -0.8p
      alterparam inject = 1
    end
    alterparam npre = $pre
    reset
    run
    wrdata settle_{$packet}_{$pre}.txt v(out) v(sum) v(p2) v(p2e) v(rst) v(ch) v(p1) v(boost) v(stb)
    if $case = 0
      meas tran ibias avg i(vproben) from=0.5u to=1.5u
      let ibias_ua = abs(ibias) * 1e6
      echo "ibias_ua = $&ibias_ua"
    end
    set case = 1
  end
end
.endc
.include cpu.inc
.end
