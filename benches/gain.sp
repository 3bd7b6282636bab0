* agc_stage gain bench: V_AGC sweep with .op and .ac at 10 MHz, then a bandwidth sweep at maximum gain
.param vdd=1.2 agc_cm=0.25 agc_span=0.5 steps=41
.csparam agc_cm={agc_cm}
.csparam agc_span={agc_span}
.csparam steps={steps}

VDD VDD 0 {vdd}
IREF VDD IREF 20u
VAP AGCP 0 {agc_cm}
VAN AGCN 0 {agc_cm}

* differential drive around the stage's own VICM
VIN IND 0 dc 0 ac 1
EIP INP 0 VICM 0 1
EIN INN 0 VICM 0 1
EDP INPD INP IND 0 0.5
EDN INND INN IND 0 -0.5

CLP OUTP 0 0.5p
CLN OUTN 0 0.5p
XDUT VDD 0 INPD INND OUTP OUTN AGCP AGCN IREF VICM VOCM agc_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set count = 0

* one row per step; values cross plots as strings because every analysis opens a new plot
while $count < $&steps
  let v = -agc_span + 2 * agc_span * $count / (steps - 1)
  let vp = agc_cm + v / 2
  let vn = agc_cm - v / 2
  alter VAP dc = $&vp
  alter VAN dc = $&vn
  set vagc_text = "$&v"
  op
  let vo = (v(outp) + v(outn)) / 2
  let id = -i(vdd)
  set vocm_text = "$&vo"
  set idd_text = "$&id"
  ac lin 1 10meg 10meg
  let g = db(v(outp) - v(outn))
  set gain_text = "$&g"
  setplot new
  let vagc = $vagc_text
  let gain_db = $gain_text
  let vocm = $vocm_text
  let idd = $idd_text
  wrdata gain_sweep.txt gain_db vocm idd
  set appendwrite
  unset wr_vecnames
  let next = $count + 1
  set count = "$&next"
end
unset appendwrite
set wr_vecnames

* maximum gain is the low end of V_AGC
let vp = agc_cm - agc_span / 2
let vn = agc_cm + agc_span / 2
alter VAP dc = $&vp
alter VAN dc = $&vn
ac dec 20 1meg 1g
let gain_db = db(v(outp) - v(outn))
wrdata gain_bw.txt gain_db
.endc
.end
