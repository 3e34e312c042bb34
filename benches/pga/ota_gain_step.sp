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
iload out 0 {20n * power}
.ends

vdd vdd 0 {vdd * power}
vcm vcm 0 {0.6 * power}
vsrc src 0 {0.6 * power}
ibias vdd ib {10n * power}

* code 4 (-12 dB) until 3 ms, then code 0 (12 dB), with phi held for 0.5 ms
* after the step in the first run and not held in the second, by alterparam,
* so that each operating point holds one amplifier
.param hold=1
vlarge large 0 pwl(0 0 3m 0 3.001m 1)
vsmall small 0 pwl(0 1 3m 1 3.001m 0)
vheld held 0 pwl(0 0 3m 0 3.001m {hold} 3.5m {hold} 3.501m 0)

x0 vdd 0 sp sn outp outn vcm ib pga_ota
xp sp outn src small large held half
xn sn outp src small large held half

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
.nodeset v(outp)={power * (0.6 + start)} v(outn)={power * (0.6 + start)} v(sp)={power * (0.6 + start)} v(sn)={power * (0.6 + start)}
.nodeset v(x0.n1p)={power * (n1 + start)} v(x0.n1n)={power * (n1 + start)} v(x0.cmfb)={power * (cm + start)} v(x0.cmo)={power * (cm + start)}
.nodeset v(x0.tail)={power * (tail + start)} v(x0.ctailp)={power * (ctail + start)} v(x0.ctailn)={power * (ctail + start)}
.options reltol=1e-4

.control
* no transient operating point: one that newton iterations, gmin stepping
* and source stepping cannot reach fails instead of taking the end of a
* short transient, whose slow nodes may still be moving
optran 1 1 1 0 0 0

* counters and flags live in the const plot, which every later plot sees
let moved = 1
let hold = 1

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

* settled once both outputs lie within 20 mV of vcm, the differential output
* within 20 mV of zero and the virtual grounds' common mode within 20 mV of
* vcm, until the end of the run; a run that ends unsettled reads 15 ms, and
* so does one that was not settled before the step or whose operating point
* failed or moved
while hold ge 0
  alterparam hold = $&hold

  * a second start 10 mV higher must reach the same solution within 1 mV at
  * the outputs, so that a node left at its nodeset or a second solution fails
  setplot const
  let moved = 1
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

  let settle = 15
  if moved lt 1m
    tran 2u 18m 0 5u
    let error = abs(v(outp) - v(vcm))
    let error = error + (abs(v(outn) - v(vcm)) - error) * (abs(v(outn) - v(vcm)) gt error)
    let error = error + (abs(v(outp) - v(outn)) - error) * (abs(v(outp) - v(outn)) gt error)
    let ground = abs((v(sp) + v(sn)) / 2 - v(vcm))
    let error = error + (ground - error) * (ground gt error)
    let unsettled = (error gt 0.02) * (time gt 3m)
    let last = vecmax(unsettled * time)
    let settle = 1000 * (last - 3m) * (last gt 0)
    if vecmax((error gt 0.02) * (time le 3m)) gt 0
      let settle = 15
    end
  end
  if hold = 1
    echo "settle_ms = $&settle"
  else
    echo "settle_unheld_ms = $&settle"
  end
  setplot const
  let hold = hold - 1
end
.endc
.end
