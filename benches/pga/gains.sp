pga gain at the four other codes, twelve tones each, strings clocked

* the stimulus of the tran bench at codes 1 to 4 in turn (6, 0, -6 and
* -12 dB), each from its own operating point with phi held as after reset
.include $ROOT/benches/pga/tones.inc
.param bit0=0 bit1=0 bit2=0
vgain0 gain0 0 {vdd * bit0}
vgain1 gain1 0 {vdd * bit1}
vgain2 gain2 0 {vdd * bit2}

.control
* an operating point that Newton's iterations miss falls back on a 2 ms
* transient from rest, long enough for the pga to settle, not ngspice's 10 us
optran 1 1 1 1u 2m 0
set wr_singlescale
save v(inp) v(inn) v(outp) v(outn)

* code 1, 6 dB
alterparam bit0 = 1
alterparam bit1 = 0
alterparam bit2 = 0
reset
tran 1u $&stop $&start 1u
linearize v(inp) v(inn) v(outp) v(outn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata tones_6db.txt vin vout
destroy all

* code 2, 0 dB
alterparam bit0 = 0
alterparam bit1 = 1
alterparam bit2 = 0
reset
tran 1u $&stop $&start 1u
linearize v(inp) v(inn) v(outp) v(outn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata tones_0db.txt vin vout
destroy all

* code 3, -6 dB
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 0
reset
tran 1u $&stop $&start 1u
linearize v(inp) v(inn) v(outp) v(outn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata tones_m6db.txt vin vout
destroy all

* code 4, -12 dB
alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 1
reset
tran 1u $&stop $&start 1u
linearize v(inp) v(inn) v(outp) v(outn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata tones_m12db.txt vin vout
.endc
.end
