pga differential loop gain at every code, strings closed and open

* the loop is broken between each output and its feedback end by the probe
* of Middlebrook's two injections; the inputs sit at vcm
.include $ROOT/benches/pga/loop_probe.inc
x0 vdd 0 inp inn outp outn fbp fbn vcm ib phi gain0 gain1 gain2 pga
xprobe outp outn fbp fbn loop_probe
vdd vdd 0 {vdd}
vcm vcm 0 0.6
ibias vdd ib 10n
vinp inp vcm 0
vinn inn vcm 0
vphi phi 0 {vdd * closed}
vgain0 gain0 0 {vdd * (code - 2 * floor(code / 2))}
vgain1 gain1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vgain2 gain2 0 {vdd * floor(code / 4)}
cloadp outp 0 1p
cloadn outn 0 1p
iloadp outp 0 20n
iloadn outn 0 20n

* With the strings open only leakage sets the virtual grounds' level, so a
* noiseless resistor of the clocked strings' effective value stands in for
* them at DC, from each feedback end to the virtual ground that it feeds.
* Closed, the strings carry the loop themselves.
.param code=0 closed=1 reff=196meg
.param cf={code < 1 ? 4p : (code < 3 ? 8p : 16p)}
.param rdc={closed > 0.5 ? 1e15 : reff * 4p / cf}
rdcp fbn x0.vgp {rdc} noisy=0
rdcn fbp x0.vgn {rdc} noisy=0

* With the strings open the circuit also has an operating point with the
* outputs far above vcm and hardly any loop gain (at ff and -40 C at 0 and
* 6 dB), which the clocked strings never let it reach. The open state
* therefore starts Newton's iterations from the closed state's solution, at
* the outputs, the virtual grounds and the OTA's inner nodes, and each closed
* state from the code before it.
.include $ROOT/benches/pga/start.inc
.include $ROOT/benches/pga/start_ota.inc
.options klu

.control
* an operating point that Newton's iterations miss falls back on a 2 ms
* transient from rest, long enough for the pga to settle, not ngspice's 10 us
optran 1 1 1 1u 2m 0
set wr_singlescale
foreach code 0 1 2 3 4
  foreach closed 1 0
    alterparam code = $code
    alterparam closed = $closed
    reset
    set state = open
    if $closed = 1
      set state = closed
    end

    op
    if $closed = 1
      let level = v(outp)
      alterparam startp = $&level
      let level = v(outn)
      alterparam startn = $&level
      let level = v(x0.vgp)
      alterparam startgp = $&level
      let level = v(x0.vgn)
      alterparam startgn = $&level
      let level = v(x0.xota.n1p)
      alterparam start1p = $&level
      let level = v(x0.xota.n1n)
      alterparam start1n = $&level
      let level = v(x0.xota.zp)
      alterparam startzp = $&level
      let level = v(x0.xota.zn)
      alterparam startzn = $&level
      let level = v(x0.xota.cmfb)
      alterparam startcm = $&level
      let level = v(x0.xota.cmo)
      alterparam startco = $&level
      let level = v(x0.xota.tail)
      alterparam starttail = $&level
      let level = v(x0.xota.ctailp)
      alterparam startctp = $&level
      let level = v(x0.xota.ctailn)
      alterparam startctn = $&level
    end
    let vg = ((v(x0.vgp) + v(x0.vgn)) / 2 - v(vcm)) * 1000
    set vg = "$&vg"
    echo "loop: code $code, strings $state, virtual grounds $vg mV from vcm"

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
    let vx = {$voltage}.v(outp) - {$voltage}.v(outn)
    let vy = {$voltage}.v(fbp) - {$voltage}.v(fbn)
    let onward = -(i(v.xprobe.vp) - i(v.xprobe.vn))
    let loop = -(vx * (1 - onward) + onward * vy) / (vy + onward)
    let loop_re = real(loop)
    let loop_im = imag(loop)
    let vg_mv = loop_re * 0 + $vg
    wrdata loop_c{$code}_{$state}.txt loop_re loop_im vg_mv
    destroy all
  end
end
.endc
.end
