* agc_stage offset bench: differential output offset at maximum gain with both inputs at VICM
.param vdd=1.2 agc_cm=0.25 agc_span=0.5
.csparam agc_cm={agc_cm}
.csparam agc_span={agc_span}

VDD VDD 0 {vdd}
IREF VDD IREF 20u
VAP AGCP 0 {agc_cm}
VAN AGCN 0 {agc_cm}

* the gain bench's drive, held at zero; VIN's AC gives the low-frequency gain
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

* maximum gain is the low end of V_AGC
let vp = agc_cm - agc_span / 2
let vn = agc_cm + agc_span / 2
alter VAP dc = $&vp
alter VAN dc = $&vn
op
let offset = v(outp) - v(outn)
set offset_text = "$&offset"
ac lin 1 1k 1k
let gain = real(v(outp) - v(outn))
set gain_text = "$&gain"

setplot new
let offset_mv = $offset_text * 1e3
let offset_in_mv = $offset_text / $gain_text * 1e3
let gain_dc = $gain_text
print offset_mv offset_in_mv gain_dc
.endc
.end
