* A stand-in for the broken stage with a loop of known gain, for tests/test_measure_cm_loop.py.
* The driver is -200 v(LOOPIN) with a pole at 10 kHz behind 10 kohm, and the gate side is 10 kohm,
* so T = 100 / (1 + j f / 10 kHz). CC sits at vdd / 2.
.subckt agc_stage_loop VDD VSS INP INN OUTP OUTN AGCP AGCN IREF VICM VOCM LOOPIN CMS
RIN LOOPIN VSS 10k
EGAIN X1 VSS LOOPIN VSS -200
RPOLE X1 X2 1k
CPOLE X2 VSS 15.91549431n
EBUFFER X3 VSS X2 VSS 1
ROUT X3 CMS 10k
RC1 VDD CC 1k
RC2 CC VSS 1k
RV1 VDD VICM 1k
RV2 VICM VSS 1k
RIREF IREF VSS 10k
RP OUTP VSS 1k
RN OUTN VSS 1k
RAP AGCP VSS 1meg
RAN AGCN VSS 1meg
RINP INP VSS 1meg
RINN INN VSS 1meg
ROCM VOCM VSS 1k
.ends

.subckt compensation G VSS
C1 G VSS 10p
.ends

* the load stage, which the deck puts behind the network
.subckt agc_stage VDD VSS INP INN OUTP OUTN AGCP AGCN IREF VICM VOCM
RIREF IREF VSS 10k
RV VICM VSS 1k
RO VOCM VSS 1k
RP OUTP VSS 1k
RN OUTN VSS 1k
RINP INP VSS 1meg
RINN INN VSS 1meg
.ends
