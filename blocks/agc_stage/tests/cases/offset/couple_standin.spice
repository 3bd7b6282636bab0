* stand-in for agc_couple in the offset bench: ideal coupling capacitors and bias resistors
.subckt agc_couple INP INN OUTP OUTN VICM VSS
CCP INP OUTP 13p
CCN INN OUTN 13p
RBP VICM OUTP 42k
RBN VICM OUTN 42k
.ends
