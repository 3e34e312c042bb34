pga_ota gain code step from -12 dB to 12 dB after settling, with and without the hold of phi

* one side of the feedback network with ideal switches: the c_i bank of
* 4 + 4 + 8 pF on the r_i node, where a selected unit's inner plate goes to the
* virtual ground and a parked one to vss, and the c_f bank of 4 + 4 + 8 pF,
* each unit with its own switched resistor (the clocked mean value, divided by
* 60 while phi is held closed) and disconnected at both plates when unselected
.model switch sw vt=0.5 vh=0.01 ron=1k roff=1e16
.subckt half vg out src small large hold
ri src rin 1.105meg
ci1 rin vg 4p
ci2 rin a2 4p
ci3 rin a3 8p
s2v a2 vg large 0 switch
s2g a2 0 small 0 switch
s3v a3 vg large 0 switch
s3g a3 0 small 0 switch
cf1 out vg 4p
rf1 out vg 199meg
rh1 out h1 {199meg / 59}
sh1 h1 vg hold 0 switch
cf2 b2 c2 4p
rf2 b2 c2 199meg
rh2 b2 h2 {199meg / 59}
sh2 h2 c2 hold 0 switch
s2o out b2 small 0 switch
s2i c2 vg small 0 switch
s2a b2 0 large 0 switch
s2b c2 0 large 0 switch
cf3 b3 c3 8p
rf3 b3 c3 99.5meg
rh3 b3 h3 {99.5meg / 59}
sh3 h3 c3 hold 0 switch
s3o out b3 small 0 switch
s3i c3 vg small 0 switch
s3a b3 0 large 0 switch
s3b c3 0 large 0 switch
cload out 0 1p
iload out 0 20n
.ends

vdd vdd 0 {vdd}
vcm vcm 0 0.6
vsrc src 0 0.6

* code 4 (-12 dB) until 3 ms, then code 0 (12 dB)
vlarge large 0 pwl(0 0 3m 0 3.001m 1)
vsmall small 0 pwl(0 1 3m 1 3.001m 0)
vheld held 0 pwl(0 0 3m 0 3.001m 1 3.5m 1 3.501m 0)
vnever never 0 0

* dut 0 has phi held for 0.5 ms after the code step, dut 1 does not
ibias0 vdd ib0 10n
ibias1 vdd ib1 10n
x0 vdd 0 sp0 sn0 op0 on0 vcm cms0 ib0 pga_ota
x1 vdd 0 sp1 sn1 op1 on1 vcm cms1 ib1 pga_ota
xp0 sp0 on0 src small large held half
xn0 sn0 op0 src small large held half
xp1 sp1 on1 src small large never half
xn1 sn1 op1 src small large never half

* the pseudo-resistors leave the sensed common mode at teraohms when cold, so
* the operating point is started near its solution
.nodeset v(op0)=0.6 v(on0)=0.6 v(sp0)=0.6 v(sn0)=0.6 v(cms0)=0.6
.nodeset v(op1)=0.6 v(on1)=0.6 v(sp1)=0.6 v(sn1)=0.6 v(cms1)=0.6

.control
tran 2u 18m 0 5u

* settled once both outputs lie within 20 mV of vcm, the differential output
* within 20 mV of zero and the virtual grounds' common mode within 20 mV of
* vcm, until the end of the run; a run that ends unsettled reads 15 ms
let dut = 0
while dut < 2
  let error = abs(v(op{$&dut}) - v(vcm))
  let error = error + (abs(v(on{$&dut}) - v(vcm)) - error) * (abs(v(on{$&dut}) - v(vcm)) gt error)
  let error = error + (abs(v(op{$&dut}) - v(on{$&dut})) - error) * (abs(v(op{$&dut}) - v(on{$&dut})) gt error)
  let ground = abs((v(sp{$&dut}) + v(sn{$&dut})) / 2 - v(vcm))
  let error = error + (ground - error) * (ground gt error)
  let unsettled = (error gt 0.02) * (time gt 3m)
  let last = vecmax(unsettled * time)
  let settle = 1000 * (last - 3m) * (last gt 0)
  if dut = 0
    echo "settle_ms = $&settle"
  else
    echo "settle_unheld_ms = $&settle"
  end
  let dut = dut + 1
end
.endc
.end
