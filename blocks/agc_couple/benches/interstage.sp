* agc_couple bench: the interstage network between a stage and the next, its loss, high-pass corner, load, bias noise and capacitance
.param vdd=1.2 iref=20u agc_cm=0.25 agc_span=0.5 swing=0.1
.csparam agc_cm={agc_cm}
.csparam agc_span={agc_span}
.csparam swing={swing}

VDD VDD 0 {vdd}
VDDN VDDN 0 {vdd}
IREF VDD IREF {iref}
IREFN VDDN IREFN {iref}
VAP AGCP 0 {agc_cm}
VAN AGCN 0 {agc_cm}

* the driving stage, driven through a network of its own at its VOCM
VIN IND 0 dc 0 ac 1
ESRC SRC 0 VOCM 0 1
EDP DRIVEP SRC IND 0 0.5
EDN DRIVEN SRC IND 0 -0.5
XIN DRIVEP DRIVEN INP INN VICM 0 agc_couple
XDRIVE VDD 0 INP INN OUTP OUTN AGCP AGCN IREF VICM VOCM agc_stage

* the network under test, its input current sensed, into the next stage on the same V_AGC
VSENSEP OUTP NETP 0
VSENSEN OUTN NETN 0
XNET NETP NETN NEXTP NEXTN VICMN 0 agc_couple
XNEXT VDDN 0 NEXTP NEXTN NOUTP NOUTN AGCP AGCN IREFN VICMN VOCMN agc_stage

* the load stage drives a third stage in turn, as in a strip, so that its gain at 10 MHz, and with
* it the Miller part of its input capacitance, are those of a loaded stage
XTERMN NOUTP NOUTN TERMP TERMN VICMT 0 agc_couple
ITERM VDDN IREFT {iref}
XTERM VDDN 0 TERMP TERMN TOUTP TOUTN AGCP AGCN IREFT VICMT VOCMT agc_stage

* Copies of the network on sources of their own, at the operating point's voltages. With both
* sides driven together no current flows in the capacitors, so PLATE carries the wells' load
* alone; with only the gate side driven, PLATEIN carries the capacitors' current.
VPLATE PLATE 0 dc 0 ac 0
VPLATEIN PLATEIN 0 dc 0 ac 0
VGATE GATE 0 dc 0 ac 0
XPLATE PLATE PLATE GATE GATE GATE 0 agc_couple
XCV PLATEIN PLATEIN GATE GATE GATE 0 agc_couple

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* maximum gain is the low end of V_AGC
let vp = agc_cm - agc_span / 2
let vn = agc_cm + agc_span / 2
alter VAP dc = $&vp
alter VAN dc = $&vn
op
let well = v(outp)
let gate = v(nextp)
set well_text = "$&well"
set gate_text = "$&gate"

ac lin 1 10meg 10meg
let loss_max_db = -db((v(nextp) - v(nextn)) / (v(outp) - v(outn)))
let admittance = i(vsensep) / v(outp)
let load_pf = imag(admittance) / (2 * pi * 1e7) * 1e12
let load_us = real(admittance) * 1e6
print loss_max_db load_pf load_us

* high-pass corner, 3 dB below the transfer at 10 MHz
ac dec 50 1k 10meg
let transfer = db((v(nextp) - v(nextn)) / (v(outp) - v(outn)))
let target = transfer[length(transfer) - 1] - 3
meas ac corner_hz when transfer=$&target cross=1
let corner_khz = corner_hz / 1e3
print corner_khz

* every noise generator's share at the next stage's pins, for the post script
noise v(nextp, nextn) VIN lin 1 10meg 10meg 1
wrdata interstage_noise.txt all

* minimum gain end
let vp = agc_cm + agc_span / 2
let vn = agc_cm - agc_span / 2
alter VAP dc = $&vp
alter VAN dc = $&vn
ac lin 1 10meg 10meg
let loss_min_db = -db((v(nextp) - v(nextn)) / (v(outp) - v(outn)))
print loss_min_db

* the wells' load: both sides of the copy driven together, per side
alter VPLATE dc = $well_text
alter VGATE dc = $gate_text
alter VPLATE ac = 1
alter VGATE ac = 1
ac lin 1 10meg 10meg
let plate_pf = imag(-i(vplate)) / (2 * pi * 1e7) / 2 * 1e12
print plate_pf

* the capacitors at their bias and swing volts either way, per side
alter VPLATE ac = 0
alter VPLATEIN dc = $well_text
alter VPLATEIN ac = 0
alter VGATE ac = 1
ac lin 1 10meg 10meg
let coupling = imag(i(vplatein)) / (2 * pi * 1e7) / 2
set coupling_text = "$&coupling"
let high = $gate_text + swing
alter VGATE dc = $&high
ac lin 1 10meg 10meg
let above = imag(i(vplatein)) / (2 * pi * 1e7) / 2
set above_text = "$&above"
let low = $gate_text - swing
alter VGATE dc = $&low
ac lin 1 10meg 10meg
let below = imag(i(vplatein)) / (2 * pi * 1e7) / 2
let changes = vector(2)
let changes[0] = abs($above_text / $coupling_text - 1)
let changes[1] = abs(below / $coupling_text - 1)
let coupling_pf = $coupling_text * 1e12
let cap_change_pct = vecmax(changes) * 100
let bias_v = $gate_text - $well_text
print coupling_pf cap_change_pct bias_v
.endc
.end
