pga_ota common-mode step of 20 mV at every code

* the pga's feedback network at one code: c_i selected of the 16 pF bank, the
* rest parked on vss, r_i for a 9 kHz upper corner, c_f selected with the
* clocked switched resistor's mean value for a 200 Hz lower corner
.subckt network sp sn outp outn src ci=4p cf=16p
cfp outp sn {cf}
cfn outn sp {cf}
rfp outp sn {199meg * 4p / cf}
rfn outn sp {199meg * 4p / cf}
cip sp rip {ci}
cin sn rin {ci}
cpp rip 0 {16p - ci + 1f}
cpn rin 0 {16p - ci + 1f}
rip rip src 1.105meg
rin rin src 1.105meg
cloadp outp 0 1p
cloadn outn 0 1p
iloadp outp 0 20n
iloadn outn 0 20n
.ends

vdd vdd 0 {vdd}
vcm vcm 0 pwl(0 0.6 100u 0.6 101u 0.62)
vsrc src 0 0.6
ibias0 vdd ib0 10n
ibias1 vdd ib1 10n
ibias2 vdd ib2 10n
ibias3 vdd ib3 10n
ibias4 vdd ib4 10n
x0 vdd 0 sp0 sn0 op0 on0 vcm cms0 ib0 pga_ota
x1 vdd 0 sp1 sn1 op1 on1 vcm cms1 ib1 pga_ota
x2 vdd 0 sp2 sn2 op2 on2 vcm cms2 ib2 pga_ota
x3 vdd 0 sp3 sn3 op3 on3 vcm cms3 ib3 pga_ota
x4 vdd 0 sp4 sn4 op4 on4 vcm cms4 ib4 pga_ota
xn0 sp0 sn0 op0 on0 src network ci=16p cf=4p
xn1 sp1 sn1 op1 on1 src network ci=16p cf=8p
xn2 sp2 sn2 op2 on2 src network ci=8p cf=8p
xn3 sp3 sn3 op3 on3 src network ci=8p cf=16p
xn4 sp4 sn4 op4 on4 src network ci=4p cf=16p

* the pseudo-resistors leave the sensed common mode at teraohms when cold, so
* the operating point is started near its solution
.nodeset v(op0)=0.6 v(on0)=0.6 v(sp0)=0.6 v(sn0)=0.6 v(cms0)=0.6
.nodeset v(op1)=0.6 v(on1)=0.6 v(sp1)=0.6 v(sn1)=0.6 v(cms1)=0.6
.nodeset v(op2)=0.6 v(on2)=0.6 v(sp2)=0.6 v(sn2)=0.6 v(cms2)=0.6
.nodeset v(op3)=0.6 v(on3)=0.6 v(sp3)=0.6 v(sn3)=0.6 v(cms3)=0.6
.nodeset v(op4)=0.6 v(on4)=0.6 v(sp4)=0.6 v(sn4)=0.6 v(cms4)=0.6

.control
tran 0.2u 500u 0 0.5u

* codes 0 (12 dB) to 4 (-12 dB); overshoot over the settled step
let code = 0
while code < 5
  let ocm = (v(op{$&code}) + v(on{$&code})) / 2
  meas tran before find ocm at=99u
  meas tran after find ocm at=499u
  meas tran peak max ocm from=101u to=499u
  let overshoot_pct = 100 * (peak - after) / (after - before)
  echo "overshoot_pct = $&overshoot_pct"
  let code = code + 1
end
.endc
.end
