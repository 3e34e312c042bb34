pga switched strings' effective value from a clocked current step at 12 dB

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param clocked=1
.include $ROOT/benches/pga/noise.inc

* the step needs no input signal; with the voltage-controlled inputs of the
* other two decks KLU lost its time step at the first clock edges at ss and
* -40 C on the extracted netlist
vinp inp vcm 0
vinn inn vcm 0
.csparam step={step} inject={inject}
.options klu method=gear maxord=2

.control
* an operating point that Newton's iterations miss falls back on a 2 ms
* transient from rest, long enough for the pga to settle, not ngspice's 10 us
optran 1 1 1 1u 2m 0
set wr_singlescale

* one sample a clock period, just before each closure
save v(outp) v(outn)
tran 20u 1.6m 79.6u 1u
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
let injected = inject * (time gt step)
wrdata ../noise_step.txt vout injected
.endc
.end
