pga input-referred noise at 12 dB with the strings open

* ngspice runs no .noise with KLU, so this deck keeps the default solver and
* benches/pga/noise_step.sp takes the clocked step with KLU
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param clocked=0
.include $ROOT/benches/pga/noise.inc

* a differential input from vin
vin din 0 dc 0 ac 1
einp inp vcm din 0 0.5
einn inn vcm din 0 -0.5

.control
* an operating point that Newton's iterations miss falls back on a 2 ms
* transient from rest, long enough for the pga to settle, not ngspice's 10 us
optran 1 1 1 1u 2m 0
set wr_singlescale

op
let vg = ((v(x0.vgp) + v(x0.vgn)) / 2 - v(vcm)) * 1000
set vg = "$&vg"
echo "noise: virtual grounds $vg mV from vcm"

noise v(outp, outn) vin lin 261 300 6.8k
setplot noise1
wrdata ../noise_spectrum.txt inoise_spectrum

* differential gain, then the transimpedance from vgp
ac lin 261 300 6.8k
set gain = $curplot
alter @vin[acmag] = 0
alter @iinjp[acmag] = 1
ac lin 261 300 6.8k
let h = mag({$gain}.v(outp) - {$gain}.v(outn))
let z = mag(v(outp) - v(outn))
let vg_mv = h * 0 + $vg
wrdata ../noise_transfer.txt h z vg_mv
.endc
.end
