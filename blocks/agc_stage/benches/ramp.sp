* agc_stage ramp bench: V_AGC over its full range in 10 us and back, inputs at rest, output common mode against its static value
.param vdd=1.2 iref=20u agc_cm=0.25 agc_span=0.5
.param up_at=2u ramp=10u hold=10u
.csparam agc_span={agc_span}
.csparam stop={up_at + 2 * (ramp + hold)}

VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}
IREF VDD IREF {iref}
IREFL VDDL IREFL {iref}

* one control source, split about the AGC pins' common mode
VAGC VAGC 0 dc {-agc_span} pwl(0 {-agc_span} {up_at} {-agc_span} {up_at + ramp} {agc_span}
+ {up_at + ramp + hold} {agc_span} {up_at + 2 * ramp + hold} {-agc_span})
VCM AGCCM 0 {agc_cm}
EAP AGCP AGCCM VAGC 0 0.5
EAN AGCN AGCCM VAGC 0 -0.5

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
ITERM VDDL IREFT {iref}
XTERM VDDL 0 TERMP TERMN TOUTP TOUTN AGCP AGCN IREFT VICMT VOCMT agc_stage

.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

* static output common mode over V_AGC in 50 mV steps, which the post script interpolates; 10 mV
* steps read the largest distance 0.004 mV lower at sf, -20 C, 1.08 V and took three times as long
let lowest = -agc_span
dc VAGC $&lowest $&agc_span 0.05
let vocm = (v(outp) + v(outn)) / 2
let vagc = v(vagc)
setscale vagc
wrdata ramp_static.txt vocm

* a 50 ns maximum step read the largest distance 0.02 mV above 20 ns; 100 ns read 0.4 mV low
tran 20n $&stop 0 50n
let vocm = (v(outp) + v(outn)) / 2
let vagc = v(vagc)
wrdata ramp_record.txt vagc vocm
.endc
.end
