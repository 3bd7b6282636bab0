* agc_stage gain bench: V_AGC sweep with .op and .ac at 10 MHz, then a bandwidth sweep at maximum gain
.param vdd=1.2 iref=20u agc_cm=0.25 agc_span=0.5 steps=41
.csparam agc_cm={agc_cm}
.csparam agc_span={agc_span}
.csparam steps={steps}

* the load stage has a supply of its own, so that VDD carries the stage under test alone
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}
IREF VDD IREF {iref}
IREFL VDDL IREFL {iref}
VAP AGCP 0 {agc_cm}
VAN AGCN 0 {agc_cm}

* differential drive at the stage's own VOCM, as the stage before it gives, through the network
VIN IND 0 dc 0 ac 1
ESRC SRC 0 VOCM 0 1
EDP DRIVEP SRC IND 0 0.5
EDN DRIVEN SRC IND 0 -0.5
XIN DRIVEP DRIVEN INP INN VICM 0 agc_couple
XDUT VDD 0 INP INN OUTP OUTN AGCP AGCN IREF VICM VOCM agc_stage

* load: the next stage's input through the network, on the same V_AGC
XNEXT OUTP OUTN LOADP LOADN VICML 0 agc_couple
XLOAD VDDL 0 LOADP LOADN LOUTP LOUTN AGCP AGCN IREFL VICML VOCML agc_stage

* the load stage drives a third stage in turn, as in a strip, so that its gain at 10 MHz, and with
* it the Miller part of its input capacitance, are those of a loaded stage
XTERMN LOUTP LOUTN TERMP TERMN VICMT 0 agc_couple
ITERM VDDL IREFT {iref}
XTERM VDDL 0 TERMP TERMN TOUTP TOUTN AGCP AGCN IREFT VICMT VOCMT agc_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set count = 0

* one row per step; values cross plots as strings because every analysis opens a new plot
while $count < $&steps
  let v = -agc_span + 2 * agc_span * $count / (steps - 1)
  let vp = agc_cm + v / 2
  let vn = agc_cm - v / 2
  alter VAP dc = $&vp
  alter VAN dc = $&vn
  set vagc_text = "$&v"
  op
  let vo = (v(outp) + v(outn)) / 2
  let id = -i(vdd)
  set vocm_text = "$&vo"
  set idd_text = "$&id"
  ac lin 1 10meg 10meg
  let g = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  set gain_text = "$&g"
  setplot new
  let vagc = $vagc_text
  let gain_db = $gain_text
  let vocm = $vocm_text
  let idd = $idd_text
  wrdata gain_sweep.txt gain_db vocm idd
  set appendwrite
  unset wr_vecnames
  let next = $count + 1
  set count = "$&next"
end
unset appendwrite
set wr_vecnames

* maximum gain is the low end of V_AGC
let vp = agc_cm - agc_span / 2
let vn = agc_cm + agc_span / 2
alter VAP dc = $&vp
alter VAN dc = $&vn
ac dec 20 1meg 1g
let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
wrdata gain_bw.txt gain_db
.endc
.end
