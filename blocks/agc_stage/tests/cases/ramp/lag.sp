* ramp stand-in: a static line k*V_AGC + c behind a first-order lag, written as the ramp bench writes its tables
.param k=0.2 c=0.3 tau=0.5e-6 resistance=1e3
.param up_at=2e-6 ramp=10e-6 hold=10e-6
.csparam stop={up_at + 2 * (ramp + hold)}

VAGC AGC 0 dc -0.5 pwl(0 -0.5 {up_at} -0.5 {up_at + ramp} 0.5
+ {up_at + ramp + hold} 0.5 {up_at + 2 * ramp + hold} -0.5)
BSTATIC STATIC 0 v = {k} * v(agc) + {c}
RLAG STATIC OCM {resistance}
CLAG OCM 0 {tau / resistance}

.option reltol=1e-6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

* the capacitor is open in the sweep, so the lag drops out
dc VAGC -0.5 0.5 0.01
let vocm = v(ocm)
let vagc = v(agc)
setscale vagc
wrdata ramp_static.txt vocm

tran 10n $&stop
let vocm = v(ocm)
let vagc = v(agc)
wrdata ramp_record.txt vagc vocm
.endc
.end
