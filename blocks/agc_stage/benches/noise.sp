* agc_stage noise bench: noise at 10 MHz referred to the stage's pins, at maximum gain and at 12 dB gain reduction
.param vdd=1.2 iref=20u agc_cm=0.25 agc_span=0.5 reduction=12 steps=10
* iref_ends set by a row runs both ends of IREF's band in place of the bench's own IREF
.param iref_ends=0 iref_low=18u iref_high=22u
.csparam iref={iref}
.csparam iref_ends={iref_ends}
.csparam iref_low={iref_low}
.csparam iref_high={iref_high}
.csparam agc_cm={agc_cm}
.csparam agc_span={agc_span}
.csparam reduction={reduction}
.csparam steps={steps}

VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}
IREF VDD IREF {iref}
IREFL VDDL IREFL {iref}
VAP AGCP 0 {agc_cm}
VAN AGCN 0 {agc_cm}

* differential drive at the stage's own VOCM through the network; VIN is the noise input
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

* values cross plots as strings because every analysis opens a new plot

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


    * maximum gain is the low end of V_AGC
    let vp = agc_cm - agc_span / 2
    let vn = agc_cm + agc_span / 2
    alter VAP dc = $&vp
    alter VAN dc = $&vn
    * The source sits behind the network, so its input-referred density would count the network's
    * loss as noise. The output density is referred to the stage's pins instead.
    ac lin 1 10meg 10meg
    let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
    set top_text = "$&gain"
    noise v(outp, outn) VIN lin 1 10meg 10meg
    let density = onoise_spectrum / exp(ln(10) * $top_text / 20)
    set top_noise_text = "$&density"

    * minimum gain end, which must lie at least 12 dB down
    let vp = agc_cm + agc_span / 2
    let vn = agc_cm - agc_span / 2
    alter VAP dc = $&vp
    alter VAN dc = $&vn
    ac lin 1 10meg 10meg
    let short = $top_text - db((v(outp) - v(outn)) / (v(inp) - v(inn))) lt reduction
    set short_text = "$&short"

    if $short_text
      echo "noise bench: the gain falls less than $&reduction dB over V_AGC -$&agc_span to $&agc_span V, so there is no noise_rise_db"
    else
      * bisection on V_AGC, a fixed number of halvings of the span
      let low = -agc_span
      let high = agc_span
      set low_text = "$&low"
      set high_text = "$&high"
      set count = 0
      while $count < $&steps
        let middle = ($low_text + $high_text) / 2
        let vp = agc_cm + middle / 2
        let vn = agc_cm - middle / 2
        alter VAP dc = $&vp
        alter VAN dc = $&vn
        set middle_text = "$&middle"
        ac lin 1 10meg 10meg
        let below = $top_text - db((v(outp) - v(outn)) / (v(inp) - v(inn))) lt reduction
        if below
          set low_text = "$middle_text"
        else
          set high_text = "$middle_text"
        end
        let next = $count + 1
        set count = "$&next"
      end

      let vagc = ($low_text + $high_text) / 2
      let vp = agc_cm + vagc / 2
      let vn = agc_cm - vagc / 2
      alter VAP dc = $&vp
      alter VAN dc = $&vn
      set vagc_text = "$&vagc"
      ac lin 1 10meg 10meg
      let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
      set reduced_text = "$&gain"
      noise v(outp, outn) VIN lin 1 10meg 10meg
      let density = onoise_spectrum / exp(ln(10) * $reduced_text / 20)
      set reduced_noise_text = "$&density"
    end

    setplot new
    let vn_in{$suffix}_nv = $top_noise_text * 1e9
    let gain_max{$suffix}_db = $top_text
    print vn_in{$suffix}_nv gain_max{$suffix}_db
    if $short_text = 0
      let vagc_reduced{$suffix} = $vagc_text
      let reduction{$suffix}_db = $top_text - $reduced_text
      let noise_rise{$suffix}_db = db($reduced_noise_text / $top_noise_text)
      print vagc_reduced{$suffix} reduction{$suffix}_db noise_rise{$suffix}_db
    end
  end
  let condition = condition + 1
end
.endc
.end
