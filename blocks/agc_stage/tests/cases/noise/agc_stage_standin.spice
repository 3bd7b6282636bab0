* stand-in for agc_stage: gain linear in dB against V_AGC, noise from one resistor at each input and output
.subckt agc_stage VDD VSS INP INN OUTP OUTN AGCP AGCN IREF VICM VOCM
RREF IREF VSS 10k
VCM VICM VSS 0.5
VOC VOCM VSS 0.5

* input capacitance, which the network's capacitors divide against
CINP INP VSS {standin_cin}
CINN INN VSS {standin_cin}
RINP INP IP {standin_rin}
RINN INN IN {standin_rin}

* 0.1151293 is ln(10) / 20
BOUTP XP VSS V = 0.5 * V(IP, IN) * exp(0.1151293 * (standin_top_db - standin_range_db * (V(AGCP, AGCN) + 0.5)))
BOUTN XN VSS V = -0.5 * V(IP, IN) * exp(0.1151293 * (standin_top_db - standin_range_db * (V(AGCP, AGCN) + 0.5)))
ROUTP XP OUTP {standin_rout}
ROUTN XN OUTN {standin_rout}
.ends
