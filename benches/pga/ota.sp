pga_ota open-loop gain and loop gain in the pga's feedback network at every code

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

* open loop: dc feedback through large inductors, ac drive through large capacitors
xopen vddo 0 oinp oinn ooutp ooutn vcm ocms iboso pga_ota
vddo vddo 0 {vdd}
ibiaso vddo iboso 10n
lfbp ooutn oinp 1e9
lfbn ooutp oinn 1e9
vin din 0 dc 0 ac 1
einp dinp 0 din 0 0.5
einn dinn 0 din 0 -0.5
cinp dinp oinp 1
cinn dinn oinn 1
cloadop ooutp 0 1p
cloadon ooutn 0 1p
iloadop ooutp 0 20n
iloadon ooutn 0 20n

* loop gain at the five codes, broken at the gates
vcm vcm 0 0.6
vsrc src 0 0.6
vddl vddl 0 {vdd}
ibias0 vddl ib0 10n
ibias1 vddl ib1 10n
ibias2 vddl ib2 10n
ibias3 vddl ib3 10n
ibias4 vddl ib4 10n
x0 vddl 0 gp0 gn0 op0 on0 vcm cms0 ib0 pga_ota
x1 vddl 0 gp1 gn1 op1 on1 vcm cms1 ib1 pga_ota
x2 vddl 0 gp2 gn2 op2 on2 vcm cms2 ib2 pga_ota
x3 vddl 0 gp3 gn3 op3 on3 vcm cms3 ib3 pga_ota
x4 vddl 0 gp4 gn4 op4 on4 vcm cms4 ib4 pga_ota
xn0 sp0 sn0 op0 on0 src network ci=16p cf=4p
xn1 sp1 sn1 op1 on1 src network ci=16p cf=8p
xn2 sp2 sn2 op2 on2 src network ci=8p cf=8p
xn3 sp3 sn3 op3 on3 src network ci=8p cf=16p
xn4 sp4 sn4 op4 on4 src network ci=4p cf=16p
vtp0 gp0 sp0 dc 0 ac 0.5
vtn0 gn0 sn0 dc 0 ac -0.5
vtp1 gp1 sp1 dc 0 ac 0.5
vtn1 gn1 sn1 dc 0 ac -0.5
vtp2 gp2 sp2 dc 0 ac 0.5
vtn2 gn2 sn2 dc 0 ac -0.5
vtp3 gp3 sp3 dc 0 ac 0.5
vtn3 gn3 sn3 dc 0 ac -0.5
vtp4 gp4 sp4 dc 0 ac 0.5
vtn4 gn4 sn4 dc 0 ac -0.5

* the pseudo-resistors leave the sensed common mode at teraohms when cold, so
* the operating point is started near its solution
.nodeset v(ooutp)=0.6 v(ooutn)=0.6 v(oinp)=0.6 v(oinn)=0.6 v(ocms)=0.6
.nodeset v(op0)=0.6 v(on0)=0.6 v(sp0)=0.6 v(sn0)=0.6 v(gp0)=0.6 v(gn0)=0.6 v(cms0)=0.6
.nodeset v(op1)=0.6 v(on1)=0.6 v(sp1)=0.6 v(sn1)=0.6 v(gp1)=0.6 v(gn1)=0.6 v(cms1)=0.6
.nodeset v(op2)=0.6 v(on2)=0.6 v(sp2)=0.6 v(sn2)=0.6 v(gp2)=0.6 v(gn2)=0.6 v(cms2)=0.6
.nodeset v(op3)=0.6 v(on3)=0.6 v(sp3)=0.6 v(sn3)=0.6 v(gp3)=0.6 v(gn3)=0.6 v(cms3)=0.6
.nodeset v(op4)=0.6 v(on4)=0.6 v(sp4)=0.6 v(sn4)=0.6 v(gp4)=0.6 v(gn4)=0.6 v(cms4)=0.6

.control
op
let idd_na = -i(vddo) * 1e9
echo "idd_na = $&idd_na"
let vocm_mv = ((v(ooutp) + v(ooutn)) / 2 - v(vcm)) * 1000
echo "vocm_mv = $&vocm_mv"

ac dec 40 0.1 100meg
let gain = db(v(ooutp) - v(ooutn))
meas ac dc_gain_db find gain at=1

* codes 0 (12 dB) to 4 (-12 dB)
let hertz = real(frequency)
let points = length(hertz)
let index = vector(points - 1)
let code = 0
while code < 5
  let loop = -(v(sp{$&code}) - v(sn{$&code})) / (v(gp{$&code}) - v(gn{$&code}))
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)

  * phase referred to the bottom of the sweep
  let loop_deg = loop_deg - 360 * ceil((loop_deg[0] - 180) / 360)

  * falling unity crossings, interpolated between neighbouring points
  let above = loop_db[0, points - 2]
  let below = loop_db[1, points - 1]
  let falling = (above ge 0) * (below lt 0)
  * the divisor is held at 1 away from the crossings because ngspice fails
  * the command on a divide by zero
  let fraction = falling * above / ((above - below) * falling + 1 - falling)
  let margin = 180 + loop_deg[0, points - 2] + fraction * (loop_deg[1, points - 1] - loop_deg[0, points - 2])

  * a margin past +-180 is an unstable loop, not a wrapped good one
  let margin = margin * (abs(margin) le 180) - 180 * (abs(margin) gt 180)
  let pm = vecmin(margin * falling + 180 * (1 - falling))

  * no crossing, or positive feedback at the bottom of the sweep
  if vecmax(falling) eq 0 or abs(loop_deg[0]) gt 90
    let pm = -180
  end
  echo "pm_codes_deg = $&pm"

  if code = 4
    let ugf_khz = 0
    if vecmax(falling) gt 0
      let first = vecmin(index * falling + points * (1 - falling))
      let ugf_khz = hertz[first] * (hertz[first + 1] / hertz[first]) ^ fraction[first] / 1000
    end
    echo "ugf_khz = $&ugf_khz"
    echo "pm_deg = $&pm"
  end
  let code = code + 1
end
.endc
.end
