SIGIL power-down supply current with the clock running
.include ../circuit/sigil.spice

.param dc=0.5p
.param basecode=0
.param refcode=100
.param osrcode=0
.param tpd=1
.param tstop=20u

.include converter.inc

* Taken from a transient because a failed operating point would pass for a quiet one.
.tran 10n {tstop}

.control
save i(vavdd) v(xdut.rst) v(xdut.run)
run
meas tran iavg avg i(vavdd) from=10u to=20u
let ipd = -iavg * 1e6
echo "ipd_ua = $&ipd"
.endc
.include cpu.inc
.end
