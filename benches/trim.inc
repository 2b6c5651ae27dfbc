.include calibration.inc

* TRIMMED CODE
.control
alterparam refcode = $ref_code
reset
.endc
