* stand-in for agc_couple: the coupling capacitors, and bias resistors that make no noise
.subckt agc_couple INP INN OUTP OUTN VICM VSS
CCP INP OUTP {standin_coupling}
CCN INN OUTN {standin_coupling}
RBP VICM OUTP 1meg noisy=0
RBN VICM OUTN 1meg noisy=0
.ends
