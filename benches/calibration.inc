* GAIN-TRIM CALIBRATION
* A copy of the 128-unit reference group, ramped 1 V in 10 ns: its current gives the unit
* capacitance at this corner, and the code nearest 2.00 pF is chosen from it. The copy sits
* outside the converter, so it sees the corner's unit but not the array's own mismatch.
* It is driven on its own, so the calibration starts without the converter's operating point (uic),
* which costs more than the rest of the calibration.
VCAL cal_in 0 pwl(0 0 10n 0 20n 1)
XCAL cal_in cal_top sigil_cref128
VCALM cal_top 0 0

.control
save i(vcalm)
tran 0.1n 18n uic
meas tran ical avg i(vcalm) from=12n to=18n
let cunit = abs(ical) * 10e-9 / 128 * 1e15
let code = floor(2000 / cunit + 0.5)
echo "ref_code = $&code"
echo "cref_unit_ff = $&cunit"
set cref_unit = $&cunit
set ref_code = $&code
destroy all
.endc
