* four parallel units, a dummy and the wiring, in the form Magic writes
.subckt mirror IN OUT VSS
X0 IN IN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=1
X3 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=1.16 ps=8.87
+ w=2 l=1
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=12.5 ps=40 w=2 l=1
X5 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X6 IN mid VSS sky130_fd_pr__res_high_po_0p69 l=2
X7 mid OUT VSS sky130_fd_pr__res_high_po_0p69 l=2
X8 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=2
C0 OUT VSS 1.5e-15
C1 IN OUT 2.5e-16
.ends mirror
