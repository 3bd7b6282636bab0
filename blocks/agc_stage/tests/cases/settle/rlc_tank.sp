* parallel RLC tank behind a ramped source, written as the settle bench writes its records
.param supply=0.3 load=10e3 inductance=253e-6 capacitance=1e-12
.param resistance_max_gain=22.72e3 resistance_min_gain=15.91e3
.param ramp_end=1e-6 step_at=17e-6 edge=1e-9 stop=20e-6 step_current=10e-6
.csparam resistance_min_gain={resistance_min_gain}
.csparam stop={stop}

VS SUPPLY 0 dc {supply} pwl(0 0 {ramp_end} {supply})
RLOAD SUPPLY 0 {load}
LTANK SUPPLY OUT {inductance}
RTANK SUPPLY OUT {resistance_max_gain}
CTANK OUT 0 {capacitance}

* current step into the tank
VSTEP STEP 0 dc 0 pwl(0 0 {step_at} 0 {step_at + edge} 1)
GSTEP 0 OUT STEP 0 {step_current}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

set end = max_gain
let vagc_end = -0.5
while vagc_end < 1
  op
  let vo = v(out)
  let vi = v(supply)
  let id = -i(vs)
  set vagc_text = "$&vagc_end"
  set vocm_text = "$&vo"
  set vicm_text = "$&vi"
  set idd_text = "$&id"
  setplot new
  let vagc = $vagc_text
  let vocm = $vocm_text
  let vicm = $vicm_text
  let idd = $idd_text
  wrdata settle_{$end}_op.txt vocm vicm idd

  tran 1n $&stop 0 1n uic
  let vocm = v(out)
  let vicm = v(supply)
  let idd = -i(vs)
  wrdata settle_{$end}_tran.txt vocm vicm idd

  alter RTANK = $&resistance_min_gain
  set end = min_gain
  let vagc_end = vagc_end + 1
end
.endc
.end
