* agc_stage offset bench: differential output offset at maximum gain with the inputs at rest
.param vdd=1.2 iref=20u agc_cm=0.25 agc_span=0.5
.csparam agc_cm={agc_cm}
.csparam agc_span={agc_span}

VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}
IREF VDD IREF {iref}
IREFL VDDL IREFL {iref}
VAP AGCP 0 {agc_cm}
VAN AGCN 0 {agc_cm}

* the gain bench's drive, held at zero, so the pins sit at VICM through the network's
* resistors; VIN's AC gives the low-frequency gain from the pins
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

* maximum gain is the low end of V_AGC
let vp = agc_cm - agc_span / 2
let vn = agc_cm + agc_span / 2
alter VAP dc = $&vp
alter VAN dc = $&vn
op
let offset = v(outp) - v(outn)
set offset_text = "$&offset"
ac lin 1 1k 1k
let gain = real((v(outp) - v(outn)) / (v(inp) - v(inn)))
set gain_text = "$&gain"

setplot new
let offset_mv = $offset_text * 1e3
let offset_in_mv = $offset_text / $gain_text * 1e3
let gain_dc = $gain_text
print offset_mv offset_in_mv gain_dc
.endc
.end
