pga differential supply rejection at 1 kHz and 12 dB, strings open

* the noise bench's circuit: the strings open with the noiseless stand-in of
* their effective value
.param clocked=0
.include $ROOT/benches/pga/noise.inc

* a differential input from vin
vin din 0 dc 0 ac 1
einp inp vcm din 0 0.5
einn inn vcm din 0 -0.5
.options klu

.control
* an operating point that Newton's iterations miss falls back on a 2 ms
* transient from rest, long enough for the pga to settle, not ngspice's 10 us
optran 1 1 1 1u 2m 0
op
let vg = ((v(x0.vgp) + v(x0.vgn)) / 2 - v(vcm)) * 1000
set vg = "$&vg"
echo "psrr: virtual grounds $vg mV from vcm"

* differential gain, then the differential output from the supply
ac lin 1 1k 1k
set first = $curplot
alter @vin[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 1k 1k
let supply = mag(v(outp) - v(outn))
let psrr_db = db(mag({$first}.v(outp) - {$first}.v(outn)) / supply)

* virtual grounds off vcm: not the circuit's operating point
let offset = abs($vg)
if offset gt 20
  let psrr_db = 0
end
echo "psrr_db = $&psrr_db"
.endc
.end
