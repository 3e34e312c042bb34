pga supply current and output common mode, strings closed, 12 dB

x0 vdd 0 inp inn outp outn fbp fbn vcm ib phi gain0 gain1 gain2 pga
vdd vdd 0 {vdd * power}
vcm vcm 0 {0.6 * power}
ibias vdd ib {10n * power}
vinp inp 0 {0.6 * power}
vinn inn 0 {0.6 * power}
vphi phi 0 {vdd * power}
vgain0 gain0 0 0
vgain1 gain1 0 0
vgain2 gain2 0 0
vfbp outp fbp 0
vfbn outn fbn 0
cloadp outp 0 1p
cloadn outn 0 1p
iloadp outp 0 {20n * power}
iloadn outn 0 {20n * power}

* replicas of the second stage, the load diode, one side of the input pair and
* one cmfb sense device at their currents, whose levels start newton's
* iterations on the amplifier
vrep vrep 0 {vdd}
vrepcm repcm 0 0.6
xrn1 rn1 rn1 vrep vrep sg13_lv_pmos w=4u l=2u ng=1
irn1 rn1 0 80n
xrcm rcm rcm vrep vrep sg13_lv_pmos w=0.5u l=11.3u ng=1
ircm rcm 0 30n
xrtail vrep repcm rtail 0 sg13_lv_nmos w=32u l=2u ng=8
irtail rtail 0 60n
xrct vrep repcm rct 0 sg13_lv_nmos w=0.6u l=4u ng=2
irct rct 0 15n

.param power=1 start=0 n1={vdd - 0.3} cm={vdd - 0.47} tail=0.5 ctail=0.5
.nodeset v(rn1)={n1} v(rcm)={cm} v(rtail)={tail} v(rct)={ctail}
.nodeset v(outp)={power * (0.6 + start)} v(outn)={power * (0.6 + start)} v(x0.vgp)={power * (0.6 + start)} v(x0.vgn)={power * (0.6 + start)}
.nodeset v(x0.xota.n1p)={power * (n1 + start)} v(x0.xota.n1n)={power * (n1 + start)} v(x0.xota.cmfb)={power * (cm + start)} v(x0.xota.cmo)={power * (cm + start)}
.nodeset v(x0.xota.tail)={power * (tail + start)} v(x0.xota.ctailp)={power * (ctail + start)} v(x0.xota.ctailn)={power * (ctail + start)}
* Newton's steps are damped, as in benches/pga/start.inc; without it some
* mismatch samples took minutes of gmin stepping to the same solution
.options reltol=1e-4 nodedamping=1

.control
* no transient operating point: one that newton iterations, gmin stepping
* and source stepping cannot reach fails instead of taking the end of a
* short transient, whose slow nodes may still be moving
optran 1 1 1 0 0 0

let moved = 1

* replica levels with the amplifier, its sources and its nodesets at 0 V
alterparam power = 0
reset
op
let level = v(rn1)
alterparam n1 = $&level
let level = v(rcm)
alterparam cm = $&level
let level = v(rtail)
alterparam tail = $&level
let level = v(rct)
alterparam ctail = $&level
alterparam power = 1

* a second start 10 mV higher must reach the same solution within 1 mV at
* the outputs, so that a node left at its nodeset or a second solution fails
alterparam start = 0.01
reset
op
if length(v(outp)) gt 0
  let first = v(outp)
  set firstp = "$&first"
  let first = v(outn)
  set firstn = "$&first"
  alterparam start = 0
  reset
  op
  if length(v(outp)) gt 0
    let moved = abs(v(outp) - $firstp) + abs(v(outn) - $firstn)
  end
end

* a failed or moving operating point fails every figure; the supply current
* includes the reference current into ibias
if moved lt 1m
  let idd_na = -i(vdd) * 1e9
  let vocm_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
  echo "idd_na = $&idd_na"
  echo "vocm_mv = $&vocm_mv"
else
  echo "idd_na = 1e6"
  echo "vocm_mv = 1000"
end
.endc
.end
