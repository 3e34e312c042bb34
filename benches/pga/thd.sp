pga distortion at 1 kHz and 12 dB, 400 mVpp differential output, strings clocked

* a 1 kHz sine of {amplitude} a side, four whole periods written after 4 ms
* of settling; at the 12 dB code's gain of 3.88 the differential output
* swings 400 mVpp
x0 vdd 0 inp inn outp outn fbp fbn vcm ib phi gain0 gain1 gain2 pga
.include $ROOT/benches/pga/supply.inc
vgain0 gain0 0 0
vgain1 gain1 0 0
vgain2 gain2 0 0
bsine sine 0 v = sin(6283.185 * time)
einp inp vcm sine 0 {amplitude}
einn inn vcm sine 0 {-amplitude}
.param amplitude=25.8m settle=4m window=4m hold=0.5m
.csparam stop={settle + window} start={settle}

* phi held closed for the first {hold} and then clocked at 50 kHz, closed for
* 333 ns in every 20 us
vclock clock 0 pulse(0 {vdd} 19.666u 1n 1n 332n 20u)
vhold hold 0 pulse({vdd} 0 {hold} 1n 1n 1 2)
bphi phi 0 v = max(v(hold), v(clock))
.options klu method=gear maxord=2
.include $ROOT/benches/pga/start.inc
.include $ROOT/benches/pga/start_ota.inc

.control
* an operating point that Newton's iterations miss falls back on a 2 ms
* transient from rest, long enough for the pga to settle, not ngspice's 10 us
optran 1 1 1 1u 2m 0
save v(outp) v(outn)
tran 1u $&stop $&start 1u
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
set wr_singlescale
wrdata thd.txt vout
.endc
.end
