* agc_stage hd3 bench: 100 mV peak differential sine at 10 MHz at the stage's pins, minimum gain, coherent record for the FFT
.param vdd=1.2 iref=20u agc_cm=0.25 agc_span=0.5
.param amplitude=0.1 frequency=10meg settle=10 periods=16 points=64
* iref_ends set by a row runs the record at both ends of IREF's band in place of the bench's own IREF
.param iref_ends=0 iref_low=18u iref_high=22u
.csparam amplitude={amplitude}
.csparam frequency={frequency}
.csparam iref={iref}
.csparam iref_ends={iref_ends}
.csparam iref_low={iref_low}
.csparam iref_high={iref_high}

VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}
IREF VDD IREF {iref}
IREFL VDDL IREFL {iref}

* minimum gain is the high end of V_AGC
VAP AGCP 0 {agc_cm + agc_span / 2}
VAN AGCN 0 {agc_cm - agc_span / 2}

* differential drive at the stage's own VOCM through the network; its amplitude is set below
VIN IND 0 dc 0 ac 1 sin(0 {amplitude} {frequency})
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

* interp puts the saved points on the tstep grid from tstart + tstep to tstop, so the record
* holds exactly periods * points samples. HD3 depends on the largest internal step, not on the
* saved grid, and a coarse step reads it optimistic: T/64 reads 0.065 dB below T/512, T/128 0.015 dB.
* T/64 is kept, because that is under a tenth of the HD3 rows' smallest margin (1.9 dB).
* reltol=1e-4 is kept because earlier versions of the stage stopped at the cold points without it.
.option interp reltol=1e-4
.tran {1 / (frequency * points)} {(settle + periods) / frequency} {settle / frequency} {1 / (frequency * points)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the post script wants equal steps within 1e-4, and ten digits print the time to 1e-6 of a step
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

    * The network divides the drive before the pins, so the source is scaled by the divider at
    * 10 MHz. The post script checks the amplitude that reached the pins.
    ac lin 1 $&frequency $&frequency
    let drive = amplitude / mag(v(inp) - v(inn))
    alter @VIN[sin] = [ 0 $&drive $&frequency ]
    run
    let vdiff = v(outp) - v(outn)
    let vin = v(inp) - v(inn)
    wrdata hd3_record{$suffix}.txt vdiff vin
  end
  let condition = condition + 1
end
.endc
.end
