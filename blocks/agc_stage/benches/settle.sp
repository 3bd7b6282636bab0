* agc_stage settle bench: start-up from a 1 us supply ramp, then a 10 uA common-mode step into both outputs, at both ends of V_AGC
.param vdd=1.2 iref=20u agc_cm=0.25 agc_span=0.5
.param ramp=1u step_at=17u stop=25u edge=1n tick=20n step_current=10u
* iref_ends set by a row runs both ends of IREF's band in place of the bench's own IREF
.param iref_ends=0 iref_low=18u iref_high=22u
.csparam iref={iref}
.csparam iref_ends={iref_ends}
.csparam iref_low={iref_low}
.csparam iref_high={iref_high}
.csparam ramp={ramp}
.csparam agc_cm={agc_cm}
.csparam agc_span={agc_span}
.csparam stop={stop}

* supplies and references ramped from zero, with dc values for op; the load stage has its own
VDD VDD 0 dc {vdd} pwl(0 0 {ramp} {vdd})
VDDL VDDL 0 dc {vdd} pwl(0 0 {ramp} {vdd})
IREF VDD IREF dc {iref} pwl(0 0 {ramp} {iref})
IREFL VDDL IREFL dc {iref} pwl(0 0 {ramp} {iref})
VAP AGCP 0 {agc_cm}
VAN AGCN 0 {agc_cm}

* inputs at rest: the network from a source at the stage's own VOCM, as the stage before gives
ESRC SRC 0 VOCM 0 1
XIN SRC SRC INP INN VICM 0 agc_couple

* common-mode step into both outputs
* VSTEP repeats its flat top every tick to the end of the run. Its breakpoints hold the time step
* to a few ns while the loop rings. With only a 10 ns maximum step, ff, -20 C, 1.32 V read 11.8% of
* overshoot against 9.95% with 0.2 ns steps, and 10.1% with 10 ns ticks (both on the stage before
* the CM loop rework). 20 ns ticks read 0.3% more than 10 ns at the row's worst point (ss, 85 C,
* 1.08 V) in 60% of the time. Ticks for only 2 us after the step read 0.9% more there, and a
* record 5 us after the step was too short for the final value at fs with the models high, -20 C,
* 1.08 V and 18 uA, so the ticks and the record run 8 us.
VSTEP STEP 0 dc 0 pwl(0 0 {step_at} 0 {step_at + edge} 1 {step_at + tick} 1) r={step_at + edge}
GSP 0 OUTP STEP 0 {step_current}
GSN 0 OUTN STEP 0 {step_current}

XDUT VDD 0 INP INN OUTP OUTN AGCP AGCN IREF VICM VOCM agc_stage

* load: the next stage's input through the network, on the same V_AGC
XNEXT OUTP OUTN LOADP LOADN VICML 0 agc_couple
XLOAD VDDL 0 LOADP LOADN LOUTP LOUTN AGCP AGCN IREFL VICML VOCML agc_stage

* the load stage drives a third stage in turn, as in a strip, so that its gain at 10 MHz, and with
* it the Miller part of its input capacitance, are those of a loaded stage
XTERMN LOUTP LOUTN TERMP TERMN VICMT 0 agc_couple
ITERM VDDL IREFT dc {iref} pwl(0 0 {ramp} {iref})
XTERM VDDL 0 TERMP TERMN TOUTP TOUTN AGCP AGCN IREFT VICMT VOCMT agc_stage

.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

* conditions: the bench's own IREF and the two ends of its band
set suffixes = ( own _iref18 _iref22 )
let currents = vector(3) * 0 + iref
let currents[1] = iref_low
let currents[2] = iref_high
let wanted = vector(3) * 0 + iref_ends
let wanted[0] = 1 - iref_ends

let condition = 0
while condition < 3
  if wanted[condition]
    let k = condition + 1
    set suffix = $suffixes[$&k]
    if condition = 0
      set suffix = ""
    end
    let current = currents[condition]
    alter IREF dc = $&current
    alter IREFL dc = $&current
    alter ITERM dc = $&current
    alter @IREF[pwl] = [ 0 0 $&ramp $&current ]
    alter @IREFL[pwl] = [ 0 0 $&ramp $&current ]
    alter @ITERM[pwl] = [ 0 0 $&ramp $&current ]

    * maximum gain is the low end of V_AGC
    set end = max_gain
    let side = -1
    while side < 2
      let vp = agc_cm + side * agc_span / 2
      let vn = agc_cm - side * agc_span / 2
      alter VAP dc = $&vp
      alter VAN dc = $&vn
      let v = side * agc_span
      set vagc_text = "$&v"

      * operating point of the same circuit
      op
      let vo = (v(outp) + v(outn)) / 2
      let vi = v(vicm)
      let id = -i(vdd)
      set vocm_text = "$&vo"
      set vicm_text = "$&vi"
      set idd_text = "$&id"
      setplot new
      let vagc = $vagc_text
      let vocm = $vocm_text
      let vicm = $vicm_text
      let idd = $idd_text
      wrdata settle_{$end}_op{$suffix}.txt vocm vicm idd

      * start-up from zero and the step. The post script takes the final values as means over the
      * last 1 us before the step and the last 1 us of the record.
      tran 2n $&stop 0 50n uic
      let vocm = (v(outp) + v(outn)) / 2
      let vicm = v(vicm)
      let idd = -i(vdd)
      wrdata settle_{$end}_tran{$suffix}.txt vocm vicm idd

      let side = side + 2
      set end = min_gain
    end
  end
  let condition = condition + 1
end
.endc
.end
