* agc_stage CM loop bench: Middlebrook double injection at the sense gate, at both ends of V_AGC
* measure/cm_loop.py writes both includes into the run folder and reads what this deck writes
.include loop_header.spice
.include loop_stage.spice
.param agc_cm=0.25 agc_span=0.5
.csparam agc_cm={agc_cm}
.csparam agc_span={agc_span}
.csparam supply={vdd}
.option reltol=1e-4

VDD VDD 0 {vdd}
IREF VDD IREF 20u
VAP AGCP 0 {agc_cm}
VAN AGCN 0 {agc_cm}

* inputs held at the stage's own VICM
EIP INP 0 VICM 0 1
EIN INN 0 VICM 0 1

* the settle bench's output load, the heavier of the two
CLP OUTP 0 1p
CLN OUTN 0 1p
XDUT VDD 0 INP INN OUTP OUTN AGCP AGCN IREF VICM VOCM LOOPIN CMSD agc_stage_loop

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
