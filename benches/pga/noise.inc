* the pga at 12 dB with its loads, and phi open, or held closed for the
* first 10 us and then clocked at 50 kHz, closed for 333 ns in every 20 us;
* the deck sets clocked and drives the inputs
x0 vdd 0 inp inn outp outn fbp fbn vcm ib phi gain0 gain1 gain2 pga
vdd vdd 0 {vdd}
vcm vcm 0 0.6
ibias vdd ib 10n
vgain0 gain0 0 0
vgain1 gain1 0 0
vgain2 gain2 0 0
vfbp outp fbp 0
vfbn outn fbn 0
cloadp outp 0 1p
cloadn outn 0 1p
iloadp outp 0 20n
iloadn outn 0 20n
vclock clock 0 pulse(0 {vdd} 19.666u 1n 1n 332n 20u)
vhold hold 0 pulse({vdd} 0 10u 1n 1n 1 2)
bphi phi 0 v = {clocked} * max(v(hold), v(clock))

* With the strings open only leakage sets the virtual grounds' level, so a
* noiseless resistor of the strings' effective value at tt stands in for
* them at DC, from each feedback end to the virtual ground that it feeds.
* Its value only shapes the response below the lower corner.
.param reff=196meg rdc={clocked > 0.5 ? 1e15 : reff}
rdcp fbn x0.vgp {rdc} noisy=0
rdcn fbp x0.vgn {rdc} noisy=0

* With the strings open the circuit also has an operating point with the
* outputs far above vcm and hardly any loop gain, which the clocked strings
* never let it reach, so Newton's iterations start at vcm.
.include start.inc
.include start_ota.inc

* a current into one virtual ground for the transimpedance, and the
* differential current step whose settling gives the effective value
.param step=200u inject=0.25n
iinjp 0 x0.vgp dc 0 ac 0 pwl(0 0 {step} 0 {step + 1u} {inject})
iinjn x0.vgn 0 dc 0 ac 0 pwl(0 0 {step} 0 {step + 1u} {inject})
