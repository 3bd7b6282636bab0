* agc_stage CM loop bench: Middlebrook double injection at the sense gate, at both ends of V_AGC, with the next stage as load
* measure/cm_loop.py writes the includes into the run folder and reads what this deck writes
.include loop_header.spice
.include loop_stage.spice
.include loop_couple.spice
.param iref=20u agc_cm=0.25 agc_span=0.5
.csparam agc_cm={agc_cm}
.csparam agc_span={agc_span}
.csparam supply={vdd}
.option reltol=1e-4

VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}
IREF VDD IREF {iref}
IREFL VDDL IREFL {iref}
VAP AGCP 0 {agc_cm}
VAN AGCN 0 {agc_cm}

* inputs at rest: the network from a source at the stage's own VOCM
ESRC SRC 0 VOCM 0 1
XIN SRC SRC INP INN VICM 0 agc_couple
XDUT VDD 0 INP INN OUTP OUTN AGCP AGCN IREF VICM VOCM LOOPIN CMSD agc_stage_loop

* load: the next stage's input through the network, on the same V_AGC
XNEXT OUTP OUTN LOADP LOADN VICML 0 agc_couple
XLOAD VDDL 0 LOADP LOADN LOUTP LOUTN AGCP AGCN IREFL VICML VOCML agc_stage

* the load stage drives a third stage in turn, as in a strip, so that its gain at 10 MHz, and with
* it the Miller part of its input capacitance, are those of a loaded stage
XTERMN LOUTP LOUTN TERMP TERMN VICMT 0 agc_couple
ITERM VDDL IREFT {iref}
XTERM VDDL 0 TERMP TERMN TOUTP TOUTN AGCP AGCN IREFT VICMT VOCMT agc_stage

* probe: v(loopin) - v(cmsd) = VZ, and IZ into loopin
VZ LOOPIN CMSD dc 0 ac 0
IZ 0 LOOPIN dc 0 ac 0

* the compensation devices again, on their own source
VCOPY COPY 0 dc 0 ac 0
XCOPY COPY 0 compensation

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let sign = -1
foreach end max min
  let vp = agc_cm + sign * agc_span / 2
  let vn = agc_cm - sign * agc_span / 2
  alter VAP dc = $&vp
  alter VAN dc = $&vn
  op
  let gate = v(xdut.cc)
  set gate_text = "$&gate"

  * voltage injection, then current injection
  alter VZ ac = 1
  ac dec 20 1 10g
  wrdata voltage_$end v(cmsd) v(loopin)
  alter VZ ac = 0
  alter IZ ac = 1
  ac dec 20 1 10g
  wrdata current_$end i(vz)
  alter IZ ac = 0

  * compensation capacitance at the loop's gate voltage and at the supply
  alter VCOPY ac = 1
  alter VCOPY dc = $gate_text
  ac lin 1 1meg 1meg
  let at_point = imag(-i(vcopy)) / (2 * pi * 1e6)
  set point_text = "$&at_point"
  alter VCOPY dc = $&supply
  ac lin 1 1meg 1meg
  let at_supply = imag(-i(vcopy)) / (2 * pi * 1e6)
  set supply_text = "$&at_supply"
  alter VCOPY dc = 0
  alter VCOPY ac = 0
  echo "$end $gate_text $point_text $supply_text" >> compensation.txt
  let sign = sign + 2
end
.endc
.end
