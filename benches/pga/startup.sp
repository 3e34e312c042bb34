pga start-up from a 10 us supply ramp at 12 dB, or a gain code step from -12 dB to 12 dB

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* At power-up every source of the pga's own rises with the supply, so the
* run starts from the all-zero state that the amplifier must leave on its
* own. The input source stands at 0.6 V throughout, so nothing but the pga
* lifts the virtual grounds.
x0 vdd 0 inp inn outp outn fbp fbn vcm ib phi gain0 gain1 gain2 pga
vdd vdd 0 pwl(0 {vdd * powered} 10u {vdd})
vcm vcm 0 pwl(0 {0.6 * powered} 10u 0.6)
ibias vdd ib pwl(0 {10n * powered} 10u 10n)
vinp inp 0 0.6
vinn inn 0 0.6
vgain0 gain0 0 0
vgain1 gain1 0 0
bgain2 gain2 0 v = v(vdd) * {code} * (time < {step})
vfbp outp fbp 0
vfbn outn fbn 0
cloadp outp 0 1p
cloadn outn 0 1p
iloadp outp 0 pwl(0 {20n * powered} 10u 20n)
iloadn outn 0 pwl(0 {20n * powered} 10u 20n)

* The sequencer holds phi closed for 0.5 ms after reset and after every
* change of the gain code, and clocks it at 50 kHz otherwise, closed for
* 333 ns in every 20 us.
vclock clock 0 pulse(0 {vdd} 19.666u 1n 1n 332n 20u)
vreset held 0 pwl(0 {vdd} {hold} {vdd} {hold + 1n} 0)
vchange change 0 pwl(0 0 {step} 0 {step + 1n} {vdd * code} {step + hold} {vdd * code} {step + hold + 1n} 0)
bphi phi 0 v = min(v(vdd), max(max(v(held), v(change)), v(clock)))

* power-up with code 0 throughout; the code step starts powered, from the
* operating point at code 4 with phi held, and steps to code 0 at 0.6 ms.
* benches/pga/startup.py gives each run its deck and folder.
.param hold=0.5m powered=$POWERED code=$CODE step=$STEP
.options klu method=gear maxord=2
.include $ROOT/benches/pga/start.inc
.include $ROOT/benches/pga/start_ota.inc

.control
* an operating point that Newton's iterations miss falls back on a 2 ms
* transient from rest, long enough for the pga to settle, not ngspice's 10 us
optran 1 1 1 1u 2m 0
set wr_singlescale
save v(outp) v(outn) v(x0.vgp) v(x0.vgn) v(vcm) v(gain2)
tran 5u $STOP
linearize v(outp) v(outn) v(x0.vgp) v(x0.vgn) v(vcm) v(gain2)
wrdata ../startup_$RUN.txt v(outp) v(outn) v(x0.vgp) v(x0.vgn) v(vcm) v(gain2)
.endc
.end
