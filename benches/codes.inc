* STATIC CODES
.param refb0={refcode-2*floor(refcode/2)}
.param refb1={floor(refcode/2)-2*floor(refcode/4)}
.param refb2={floor(refcode/4)-2*floor(refcode/8)}
.param refb3={floor(refcode/8)-2*floor(refcode/16)}
.param refb4={floor(refcode/16)-2*floor(refcode/32)}
.param refb5={floor(refcode/32)-2*floor(refcode/64)}
.param refb6={floor(refcode/64)-2*floor(refcode/128)}
.param refb7={floor(refcode/128)-2*floor(refcode/256)}
.param baseb0={basecode-2*floor(basecode/2)}
.param baseb1={floor(basecode/2)-2*floor(basecode/4)}
.param baseb2={floor(basecode/4)-2*floor(basecode/8)}
.param baseb3={floor(basecode/8)-2*floor(basecode/16)}
.param baseb4={floor(basecode/16)-2*floor(basecode/32)}
.param baseb5={floor(basecode/32)-2*floor(basecode/64)}
.param baseb6={floor(basecode/64)-2*floor(basecode/128)}
.param baseb7={floor(basecode/128)-2*floor(basecode/256)}
VR0 ref0 0 {dvdd*refb0}
VR1 ref1 0 {dvdd*refb1}
VR2 ref2 0 {dvdd*refb2}
VR3 ref3 0 {dvdd*refb3}
VR4 ref4 0 {dvdd*refb4}
VR5 ref5 0 {dvdd*refb5}
VR6 ref6 0 {dvdd*refb6}
VR7 ref7 0 {dvdd*refb7}
VB0 base0 0 {dvdd*baseb0}
VB1 base1 0 {dvdd*baseb1}
VB2 base2 0 {dvdd*baseb2}
VB3 base3 0 {dvdd*baseb3}
VB4 base4 0 {dvdd*baseb4}
VB5 base5 0 {dvdd*baseb5}
VB6 base6 0 {dvdd*baseb6}
VB7 base7 0 {dvdd*baseb7}
