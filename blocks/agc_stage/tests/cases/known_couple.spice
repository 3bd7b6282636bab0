* A stand-in for the interstage network, for tests/test_measure_cm_loop.py: ideal capacitors and
* bias resistors
.subckt agc_couple INP INN OUTP OUTN VICM VSS
CCP INP OUTP 13p
CCN INN OUTN 13p
RBP VICM OUTP 42k
RBN VICM OUTN 42k
.ends
