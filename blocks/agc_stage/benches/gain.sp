* agc_stage gain bench: V_AGC sweep with .op and .ac at 10 MHz, then a bandwidth sweep at maximum gain
.param vdd=1.2 iref=20u agc_cm=0.25 agc_span=0.5 steps=41
* iref_ends and cm_ends set by a row run the sweep at both ends of IREF's band or of the AGC pins'
* common mode in place of the bench's own condition
.param iref_ends=0 cm_ends=0 iref_low=18u iref_high=22u agc_cm_low=0.23 agc_cm_high=0.27 iref_steps=21
.csparam iref={iref}
.csparam agc_cm={agc_cm}
.csparam agc_span={agc_span}
.csparam steps={steps}
.csparam iref_ends={iref_ends}
.csparam cm_ends={cm_ends}
.csparam iref_low={iref_low}
.csparam iref_high={iref_high}
.csparam agc_cm_low={agc_cm_low}
.csparam agc_cm_high={agc_cm_high}
.csparam iref_steps={iref_steps}

* the load stage has a supply of its own, so that VDD carries the stage under test alone
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}
IREF VDD IREF {iref}
IREFL VDDL IREFL {iref}

* one control source, split about the AGC pins' common mode
VAGC VAGC 0 0
VCM AGCCM 0 {agc_cm}
EAP AGCP AGCCM VAGC 0 0.5
EAN AGCN AGCCM VAGC 0 -0.5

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

.option keepopinfo

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* conditions: the bench's own, the two ends of IREF's band and the two ends of the AGC common mode
set suffixes = ( own _iref18 _iref22 _cm230 _cm270 )
let currents = vector(5) * 0 + iref
let currents[1] = iref_low
let currents[2] = iref_high
let commons = vector(5) * 0 + agc_cm
let commons[3] = agc_cm_low
let commons[4] = agc_cm_high
let counts = vector(5) * 0 + steps
let counts[1] = iref_steps
let counts[2] = iref_steps
let wanted = vector(5) * 0
let wanted[0] = (iref_ends + cm_ends) = 0
let wanted[1] = iref_ends
let wanted[2] = iref_ends
let wanted[3] = cm_ends
let wanted[4] = cm_ends

set analyses = 0
let condition = 0
while condition < 5
  if wanted[condition]
    let k = condition + 1
    set suffix = $suffixes[$&k]
    if condition = 0
      set suffix = ""
    end
    let current = currents[condition]
    let common = commons[condition]
    let count_of_steps = counts[condition]
    alter IREF dc = $&current
    alter IREFL dc = $&current
    alter ITERM dc = $&current
    alter VCM dc = $&common

    * one row per step; values cross plots as strings because every analysis opens a new plot.
    * keepopinfo leaves each .ac's operating point in a plot of its own, op1 with ac1 and so on, so
    * the step needs no .op of its own.
    let lowest = -agc_span
    set count = 0
    while $count < $&count_of_steps
      let v = -agc_span + 2 * agc_span * $count / (count_of_steps - 1)
      alter VAGC dc = $&v
      set vagc_text = "$&v"
      ac lin 1 10meg 10meg
      let next = $analyses + 1
      set analyses = "$&next"
      set point = op$analyses
      let g = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
      let vo = ({$point}.v(outp) + {$point}.v(outn)) / 2
      let id = -{$point}.i(vdd)
      set gain_text = "$&g"
      set vocm_text = "$&vo"
      set idd_text = "$&id"
      setplot new
      let vagc = $vagc_text
      let gain_db = $gain_text
      let vocm = $vocm_text
      let idd = $idd_text
      wrdata gain_sweep{$suffix}.txt gain_db vocm idd
      set appendwrite
      unset wr_vecnames
      let next = $count + 1
      set count = "$&next"
    end
    unset appendwrite
    set wr_vecnames

    * maximum gain is the low end of V_AGC
    alter VAGC dc = $&lowest
    ac dec 20 1meg 1g
    let next = $analyses + 1
    set analyses = "$&next"
    let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
    wrdata gain_bw{$suffix}.txt gain_db
  end
  let condition = condition + 1
end
.endc
.end
