* SENSOR
* Off-chip differential sensor with an estimated 0.5 pF of pad and trace on each pin.
C1 cs1 csc {5p+dc}
C2 cs2 csc {5p-dc}
CP1 cs1 0 0.5p
CP2 cs2 0 0.5p
CPC csc 0 0.5p
