* stand-in for agc_stage in the offset bench: a degenerated kit pair with ideal tails and loads, so
* that the pair's V_T is the only mismatch
.subckt agc_stage VDD VSS INP INN OUTP OUTN AGCP AGCN IREF VICM VOCM
XM1 OUTN INP S1 VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 mult=1
XM2 OUTP INN S2 VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 mult=1
IT1 S1 VSS 345u
IT2 S2 VSS 345u
RE S1 S2 430
RL1 VDD OUTP 1k
RL2 VDD OUTN 1k
VREF VICM VSS 0.7
RI IREF VSS 10k
RA AGCP VSS 1meg
RB AGCN VSS 1meg
RO VOCM VSS 1meg
.ends
