* operating point of the mirror case, for the comparison of its folded and unfolded netlists
.lib LIBRARY tt
.include NETLIST
VDD VDD 0 1.2
IREF VDD IN 20u
VOUT VDD OUT 0.6
X1 IN OUT 0 mirror
.control
set num_threads=1
op
print i(vout) v(in)
.endc
.end
