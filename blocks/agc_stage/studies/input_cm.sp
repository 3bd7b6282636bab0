* agc_stage input common-mode study: how far the inputs may sit from VICM at maximum gain
.param vdd=1.2 iref=20u agc_cm=0.25 agc_span=0.5 step=0.01 reach=0.4
.csparam step={step}
.csparam reach={reach}

VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}
IREF VDD IREF {iref}
IREFL VDDL IREFL {iref}
* maximum gain is the low end of V_AGC
VAP AGCP 0 {agc_cm - agc_span / 2}
VAN AGCN 0 {agc_cm + agc_span / 2}

* the inputs at VICM plus VOFF, driven directly
VIN IND 0 dc 0 ac 1
VOFF OFF 0 dc 0
BIP INP 0 V = v(vicm) + v(off) + v(ind) / 2
BIN INN 0 V = v(vicm) + v(off) - v(ind) / 2
XDUT VDD 0 INP INN OUTP OUTN AGCP AGCN IREF VICM VOCM agc_stage

* load: the next stage's input through the network
XNEXT OUTP OUTN LOADP LOADN VICML 0 agc_couple
XLOAD VDDL 0 LOADP LOADN LOUTP LOUTN AGCP AGCN IREFL VICML VOCML agc_stage

.control
set num_threads=1
op
let vicm_v = v(vicm)
set vicm_text = "$&vicm_v"
ac lin 1 10meg 10meg
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
set top_text = "$&gain"

* outwards from VICM in each direction while the gain stays within 1 dB and both tails keep 100 mV
* the loop's vectors live in the const plot, so that every analysis's plot sees them
setplot const
let direction = -1
let offset = 0
let good = 0
let inside = 1
set side = low
while direction < 2
  let offset = 0
  let good = 0
  let inside = 1
  while inside
    let offset = offset + direction * step
    alter VOFF dc = $&offset
    op
    let tail = v(xdut.s1)
    if v(xdut.s2) < tail
      let tail = v(xdut.s2)
    end
    set tail_text = "$&tail"
    ac lin 1 10meg 10meg
    let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
    let inside = (abs(gain - $top_text) le 1) * ($tail_text ge 0.1) * (abs(offset) lt reach)
    if inside
      let good = offset
    end
  end
  set good_{$side} = "$&good"
  set side = high
  let direction = direction + 2
end
setplot new
let vicm_v = $vicm_text
let icm_low_v = $vicm_text + $good_low
let icm_high_v = $vicm_text + $good_high
print vicm_v icm_low_v icm_high_v
.endc
.end
