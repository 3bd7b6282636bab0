* RC low-pass behind a ramped source, written as the start-up bench writes its records
.param supply=0.3 resistance=1k capacitance=0.5n ramp=1u stop=20u
.csparam stop={stop}

VS SUPPLY 0 dc {supply} pwl(0 0 {ramp} {supply})
R1 SUPPLY OUT {resistance}
C1 OUT 0 {capacitance}
RLOAD SUPPLY 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
op
let vo = v(out)
let vi = v(supply)
let id = -i(vs)
set vocm_text = "$&vo"
set vicm_text = "$&vi"
set idd_text = "$&id"
setplot new
let vagc = -0.125
let vocm = $vocm_text
let vicm = $vicm_text
let idd = $idd_text
wrdata startup_1_op.txt vocm vicm idd
tran 2n $&stop 0 10n uic
let vocm = v(out)
let vicm = v(supply)
let idd = -i(vs)
wrdata startup_1_tran.txt vocm vicm idd
.endc
.end
