* agc_stage start-up bench: the supply ramp of the settle bench at V_AGC values inside the control range
.param vdd=1.2 iref=20u agc_cm=0.25
.param ramp=1u stop=17u
.csparam agc_cm={agc_cm}
.csparam stop={stop}

* supplies and references ramped from zero, with dc values for op; the load stage has its own
VDD VDD 0 dc {vdd} pwl(0 0 {ramp} {vdd})
VDDL VDDL 0 dc {vdd} pwl(0 0 {ramp} {vdd})
IREF VDD IREF dc {iref} pwl(0 0 {ramp} {iref})
IREFL VDDL IREFL dc {iref} pwl(0 0 {ramp} {iref})
VAP AGCP 0 {agc_cm}
VAN AGCN 0 {agc_cm}

* inputs at rest: the network from a source at the stage's own VOCM
ESRC SRC 0 VOCM 0 1
XIN SRC SRC INP INN VICM 0 agc_couple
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

* the settle bench covers the two ends; the slowest start-ups seen lay between -0.15 and 0 V
set count = 1
foreach vagc_value -0.4 -0.2 -0.15 -0.125 -0.1 -0.05 0 0.1 0.3
  let vp = agc_cm + $vagc_value / 2
  let vn = agc_cm - $vagc_value / 2
  alter VAP dc = $&vp
  alter VAN dc = $&vn

  * operating point of the same circuit
  op
  let vo = (v(outp) + v(outn)) / 2
  let vi = v(vicm)
  let id = -i(vdd)
  set vocm_text = "$&vo"
  set vicm_text = "$&vi"
  set idd_text = "$&id"
  setplot new
  let vagc = $vagc_value
  let vocm = $vocm_text
  let vicm = $vicm_text
  let idd = $idd_text
  wrdata startup_{$count}_op.txt vocm vicm idd

  * a 100 ns maximum step read the start-up within 0.005 us of 20 ns, and the record ends 16 us
  * after the ramp, which the post script asks for
  tran 2n $&stop 0 100n uic
  let vocm = (v(outp) + v(outn)) / 2
  let vicm = v(vicm)
  let idd = -i(vdd)
  wrdata startup_{$count}_tran.txt vocm vicm idd

  let next = $count + 1
  set count = "$&next"
end
.endc
.end
