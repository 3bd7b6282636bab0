* agc_stage two-stage bench: two stages joined by the network, the first driven through one and the second loaded by one, at both ends of V_AGC
.param vdd=1.2 iref=20u agc_cm=0.25 agc_span=0.5
.param ramp=1u stop=17u
.csparam agc_cm={agc_cm}
.csparam agc_span={agc_span}
.csparam stop={stop}

* every stage has a supply and a reference of its own, ramped from zero for the start-up runs
VDD1 VDD1 0 dc {vdd} pwl(0 0 {ramp} {vdd})
VDD2 VDD2 0 dc {vdd} pwl(0 0 {ramp} {vdd})
VDD3 VDD3 0 dc {vdd} pwl(0 0 {ramp} {vdd})
IREF1 VDD1 IREF1 dc {iref} pwl(0 0 {ramp} {iref})
IREF2 VDD2 IREF2 dc {iref} pwl(0 0 {ramp} {iref})
IREF3 VDD3 IREF3 dc {iref} pwl(0 0 {ramp} {iref})
VAP AGCP 0 {agc_cm}
VAN AGCN 0 {agc_cm}

* the first stage's drive at its own VOCM through the network
VIN IND 0 dc 0 ac 1
ESRC SRC 0 VOCM1 0 1
EDP DRIVEP SRC IND 0 0.5
EDN DRIVEN SRC IND 0 -0.5
XN1 DRIVEP DRIVEN IN1P IN1N VICM1 0 agc_couple
XS1 VDD1 0 IN1P IN1N OUT1P OUT1N AGCP AGCN IREF1 VICM1 VOCM1 agc_stage

XN2 OUT1P OUT1N IN2P IN2N VICM2 0 agc_couple
XS2 VDD2 0 IN2P IN2N OUT2P OUT2N AGCP AGCN IREF2 VICM2 VOCM2 agc_stage

* the second stage's load, a third stage behind the network
XN3 OUT2P OUT2N IN3P IN3N VICM3 0 agc_couple
XS3 VDD3 0 IN3P IN3N OUT3P OUT3N AGCP AGCN IREF3 VICM3 VOCM3 agc_stage

* XS3, the second stage's load, drives a fourth stage in turn, as in a strip, so that its gain at
* 10 MHz, and with it the Miller part of its input capacitance, are those of a loaded stage
XTERMN OUT3P OUT3N TERMP TERMN VICMT 0 agc_couple
ITERM VDD3 IREFT dc {iref} pwl(0 0 {ramp} {iref})
XTERM VDD3 0 TERMP TERMN TOUTP TOUTN AGCP AGCN IREFT VICMT VOCMT agc_stage

.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

* DC state and the second stage's gain at both ends; maximum gain is the low end of V_AGC
set tail_text = "1"
set error_text = "0"
set end = max
let side = -1
while side < 2
  let end_vagc = side * agc_span
  let vp = agc_cm + end_vagc / 2
  let vn = agc_cm - end_vagc / 2
  alter VAP dc = $&vp
  alter VAN dc = $&vn
  op
  * lowest tail V_DS of both stages; the tail drains are S1 and S2 inside each stage
  let tails = vector(5)
  let tails[0] = v(xs1.s1)
  let tails[1] = v(xs1.s2)
  let tails[2] = v(xs2.s1)
  let tails[3] = v(xs2.s2)
  let tails[4] = $tail_text
  let tail = vecmin(tails)
  set tail_text = "$&tail"
  * largest distance of either stage's output common mode from its VOCM
  let errors = vector(3)
  let errors[0] = abs((v(out1p) + v(out1n)) / 2 - v(vocm1))
  let errors[1] = abs((v(out2p) + v(out2n)) / 2 - v(vocm2))
  let errors[2] = $error_text
  let error = vecmax(errors)
  set error_text = "$&error"
  ac lin 1 10meg 10meg
  let second = db((v(out2p) - v(out2n)) / (v(in2p) - v(in2n)))
  let chain = db((v(out2p) - v(out2n)) / (v(in1p) - v(in1n)))
  set second_{$end}_text = "$&second"
  set chain_{$end}_text = "$&chain"
  let side = side + 2
  set end = min
end

setplot new
let second_gain_max_db = $second_max_text
let second_gain_min_db = $second_min_text
let second_gain_range_db = $second_max_text - $second_min_text
let chain_gain_max_db = $chain_max_text
let chain_gain_min_db = $chain_min_text
let tail_vds_mv = $tail_text * 1e3
let ocm_error_mv = $error_text * 1e3
print second_gain_max_db second_gain_min_db second_gain_range_db chain_gain_max_db chain_gain_min_db
print tail_vds_mv ocm_error_mv

* start-up of all three stages together, read at the second stage's output; the post script is
* the start-up bench's
set count = 1
foreach vagc_value -0.5 0 0.5
  let vp = agc_cm + $vagc_value / 2
  let vn = agc_cm - $vagc_value / 2
  alter VAP dc = $&vp
  alter VAN dc = $&vn
  op
  let vo = (v(out2p) + v(out2n)) / 2
  let vi = v(vicm2)
  let id = -i(vdd2)
  set vocm_text = "$&vo"
  set vicm_text = "$&vi"
  set idd_text = "$&id"
  setplot new
  let vagc = $vagc_value
  let vocm = $vocm_text
  let vicm = $vicm_text
  let idd = $idd_text
  wrdata startup_{$count}_op.txt vocm vicm idd

  * a 100 ns maximum step read the start-up within 0.005 us of 20 ns, and the record ends 16 us
  * after the ramp, which the post script asks for
  tran 2n $&stop 0 100n uic
  let vocm = (v(out2p) + v(out2n)) / 2
  let vicm = v(vicm2)
  let idd = -i(vdd2)
  wrdata startup_{$count}_tran.txt vocm vicm idd

  let next = $count + 1
  set count = "$&next"
end
.endc
.end
