pga output common mode after a 20 mV step of vcm at every code, strings clocked

x0 vdd 0 inp inn outp outn fbp fbn vcm ib phi gain0 gain1 gain2 pga
vdd vdd 0 {vdd}
vcm vcm 0 pwl(0 0.6 {step} 0.6 {step + 1u} 0.62)
ibias vdd ib 10n
vinp inp 0 0.6
vinn inn 0 0.6
vgain0 gain0 0 {vdd * (code - 2 * floor(code / 2))}
vgain1 gain1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vgain2 gain2 0 {vdd * floor(code / 4)}
vfbp outp fbp 0
vfbn outn fbn 0
cloadp outp 0 1p
cloadn outn 0 1p
iloadp outp 0 20n
iloadn outn 0 20n

* phi held closed for the first 10 us and then clocked at 50 kHz, closed for
* 333 ns in every 20 us
vclock clock 0 pulse(0 {vdd} 19.666u 1n 1n 332n 20u)
vhold hold 0 pulse({vdd} 0 10u 1n 1n 1 2)
bphi phi 0 v = max(v(hold), v(clock))

.param code=0 step=300u
.options klu method=gear maxord=2
.include $ROOT/benches/pga/start.inc
.include $ROOT/benches/pga/start_ota.inc

.control
* an operating point that Newton's iterations miss falls back on a 2 ms
* transient from rest, long enough for the pga to settle, not ngspice's 10 us
optran 1 1 1 1u 2m 0
set wr_singlescale
save v(outp) v(outn) v(vcm)
foreach code 0 1 2 3 4
  alterparam code = $code
  reset
  tran 0.5u 800u 0 0.5u
  linearize v(outp) v(outn) v(vcm)
  let ocm = (v(outp) + v(outn)) / 2
  let target = v(vcm)
  wrdata cmstep_c{$code}.txt ocm target
  destroy all
end
.endc
.end
