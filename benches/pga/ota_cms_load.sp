pga_ota output common mode with 1 pA drawn from the sensed common mode

* the pga's feedback network at 12 dB with the clocked switched resistor's
* mean value; cms is a sense node behind pseudo-resistors, so a squarer may
* load it with gates only
.subckt network sp sn outp outn src ci=16p cf=4p
cfp outp sn {cf}
cfn outn sp {cf}
rfp outp sn {199meg * 4p / cf}
rfn outn sp {199meg * 4p / cf}
cip sp rip {ci}
cin sn rin {ci}
rip rip src 1.105meg
rin rin src 1.105meg
cloadp outp 0 1p
cloadn outn 0 1p
iloadp outp 0 20n
iloadn outn 0 20n
.ends

vdd vdd 0 {vdd}
vcm vcm 0 0.6
vsrc src 0 0.6
ibias0 vdd ib0 10n
ibias1 vdd ib1 10n
x0 vdd 0 sp0 sn0 op0 on0 vcm cms0 ib0 pga_ota
x1 vdd 0 sp1 sn1 op1 on1 vcm cms1 ib1 pga_ota
xn0 sp0 sn0 op0 on0 src network
xn1 sp1 sn1 op1 on1 src network
icms cms1 0 1p

.nodeset v(op0)=0.6 v(on0)=0.6 v(sp0)=0.6 v(sn0)=0.6 v(cms0)=0.6
.nodeset v(op1)=0.6 v(on1)=0.6 v(sp1)=0.6 v(sn1)=0.6 v(cms1)=0.6

.control
op
let cms_shift_mv = 1000 * ((v(op1) + v(on1)) - (v(op0) + v(on0))) / 2
echo "cms_shift_mv = $&cms_shift_mv"
.endc
.end
