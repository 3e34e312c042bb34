pga_ota loop gain and output common mode in the pga's feedback network at every code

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
iloadp outp 0 {20n * power}
iloadn outn 0 {20n * power}
.ends

* codes 0 (12 dB) to 4 (-12 dB), one at a time by alterparam, so that each
* operating point holds one amplifier
.param code=0
.param ci={code < 2 ? 16p : (code < 4 ? 8p : 4p)}
.param cf={code < 1 ? 4p : (code < 3 ? 8p : 16p)}

* the loop broken at the gates by the probe of Middlebrook's two injections
.include $ROOT/benches/pga/loop_probe.inc
x0 vdd 0 gp gn outp outn vcm ib pga_ota
xn sp sn outp outn src network ci={ci} cf={cf}
xprobe sp sn gp gn loop_probe
vdd vdd 0 {vdd * power}
vcm vcm 0 {0.6 * power}
vsrc src 0 {0.6 * power}
ibias vdd ib {10n * power}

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
.nodeset v(outp)={power * (0.6 + start)} v(outn)={power * (0.6 + start)} v(sp)={power * (0.6 + start)} v(sn)={power * (0.6 + start)} v(gp)={power * (0.6 + start)} v(gn)={power * (0.6 + start)}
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
let code = 0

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

while code < 5
  alterparam code = $&code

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

  if moved lt 1m
    let vocm_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
    echo "vocm_mv = $&vocm_mv"

    * the voltage run, then the current run, both differential
    alter @v.xprobe.vp[acmag] = 0.5
    alter @v.xprobe.vn[acmag] = -0.5
    alter @i.xprobe.ip[acmag] = 0
    alter @i.xprobe.in[acmag] = 0
    ac dec 40 0.1 100meg
    set voltage = $curplot
    alter @v.xprobe.vp[acmag] = 0
    alter @v.xprobe.vn[acmag] = 0
    alter @i.xprobe.ip[acmag] = 0.5
    alter @i.xprobe.in[acmag] = -0.5
    ac dec 40 0.1 100meg

    * the return ratio of benches/pga/loop_probe.inc
    let vx = {$voltage}.v(sp) - {$voltage}.v(sn)
    let vy = {$voltage}.v(gp) - {$voltage}.v(gn)
    let onward = -(i(v.xprobe.vp) - i(v.xprobe.vn))
    let loop = -(vx * (1 - onward) + onward * vy) / (vy + onward)

    let hertz = real(frequency)
    let points = length(hertz)
    let index = vector(points - 1)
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
    let ugf_khz = 0
    if vecmax(falling) gt 0
      let crossing = vecmin(index * falling + points * (1 - falling))
      let ugf_khz = hertz[crossing] * (hertz[crossing + 1] / hertz[crossing]) ^ fraction[crossing] / 1000
    end
  else
    echo "vocm_mv = 1000"
    let pm = -180
    let ugf_khz = 0
  end
  echo "pm_codes_deg = $&pm"

  * the -12 dB code
  if code = 4
    echo "ugf_khz = $&ugf_khz"
    echo "pm_deg = $&pm"
  end
  setplot const
  let code = code + 1
end
.endc
.end
