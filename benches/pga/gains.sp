pga gain at one of the four other codes, twelve tones, strings clocked

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* the stimulus of the tran bench, from its own operating point with phi held
* as after reset; benches/pga/gains.py gives each code its deck and folder
.include $ROOT/benches/pga/tones.inc
vgain0 gain0 0 {vdd * $BIT0}
vgain1 gain1 0 {vdd * $BIT1}
vgain2 gain2 0 {vdd * $BIT2}

.control
* an operating point that Newton's iterations miss falls back on a 2 ms
* transient from rest, long enough for the pga to settle, not ngspice's 10 us
optran 1 1 1 1u 2m 0
save v(inp) v(inn) v(outp) v(outn)
tran 1u $&stop $&start 1u
linearize v(inp) v(inn) v(outp) v(outn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set wr_singlescale
wrdata ../tones_$NAME.txt vin vout
.endc
.end
