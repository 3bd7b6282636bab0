* agc_stage hd3 bench: 100 mV peak differential sine at 10 MHz, minimum gain, coherent record for the FFT
.param vdd=1.2 agc_cm=0.25 agc_span=0.5
.param amplitude=0.1 frequency=10meg settle=10 periods=16 points=128

VDD VDD 0 {vdd}
IREF VDD IREF 20u

* minimum gain is the high end of V_AGC
VAP AGCP 0 {agc_cm + agc_span / 2}
VAN AGCN 0 {agc_cm - agc_span / 2}

* differential drive around the stage's own VICM
VIN IND 0 sin(0 {amplitude} {frequency})
EIP INP 0 VICM 0 1
EIN INN 0 VICM 0 1
EDP INPD INP IND 0 0.5
EDN INND INN IND 0 -0.5

CLP OUTP 0 0.5p
CLN OUTN 0 0.5p
XDUT VDD 0 INPD INND OUTP OUTN AGCP AGCN IREF VICM VOCM agc_stage

* interp puts the saved points on the tstep grid from tstart + tstep to tstop, so the record
* holds exactly periods * points samples. HD3 depends on the largest internal step, not on the
* saved grid, and a coarse step reads it optimistic: T/64 reads 0.065 dB below T/512, T/128 0.015 dB.
* reltol=1e-4 is kept because earlier versions of the stage stopped at the cold points without it.
.option interp reltol=1e-4
.tran {1 / (frequency * points)} {(settle + periods) / frequency} {settle / frequency} {1 / (frequency * points)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the post script wants equal steps within 1e-4, and ten digits print the time to 1e-6 of a step
set numdgt=10
run
let vdiff = v(outp) - v(outn)
wrdata hd3_record.txt vdiff
.endc
.end
