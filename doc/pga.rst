pga
===

pga is the whole programmable-gain amplifier: pga_ota in the feedback network
of ``doc/pga_network.rst``. Side p takes inp through R_I and its C_I elements
to the virtual ground vgp, the OTA's inp, and feeds back from fbn through its
C_F elements and their switched strings, so outp follows inp in phase at a
gain of C_I / C_F. Side n is the mirror image. ``bladesizer netlist pga``
renders ``blocks/pga/pga.spice`` from the template, and ``bladesizer draw pga``
draws ``build/gds/pga.gds`` from the cells of the OTA and the network.

.. include:: pga_datasheet.rst

Layout
------

The capacitor array sits at the bottom. Above each of its upper corners stand
its side's four strings, with R_I between the two groups, and above them the
twelve select gates of each side in two rows, with the decoder between them.
The OTA sits on top. Every instance of the n side is the mirror image of its
p partner about x = 0. A ptap ring tied to vss encloses the routing area, and
every port has a landing with a label on metal at the edge of that area:
Metal2 on the top edge, Metal3 on the sides, and Metal1 against the ring for
vss.

The nets are wired by the project's router (``bladesizer/layout/router.py``),
a maze router on a 0.59 um track grid in Metal1 to Metal4 with the layers'
preferred directions, whose A* search weighs length, vias and turns. Every
shape of the placed cells on those metals and their vias is an obstacle. The
select nets of the two sides' switched elements (cip2 and cin2, and so on)
are routed as exact mirror images, then the other nets from the one with the
most pins down. A supply reaches each instance once, at its smallest pin. The
capacitor array's shield reaches vss through its own ptap ring and the
substrate, because the router weighs every polygon that touches a pin, and
the shield covers the array.

From ``bladesizer draw pga`` of commit 4ca67f3:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - cell
     - 382.1 x 502.3 um, 191,955 um2
   * - routed nets
     - 40
   * - vias
     - 560
   * - wire length (um)
     - Metal1 62, Metal2 2451, Metal3 6626, Metal4 2056
   * - routing time
     - 180 s

CI's ``signoff run signoff/pga.toml`` of commit 4ca67f3 passes drc, lvs (556
devices and 14 ports match) and pex (10,487 fF of wiring) on pga. The stretch row area
asks for 40,000 um2. The two sides' banks alone hold 64 pF of MIM at
1.5 fF/um2, 42,500 um2 before their ring of dummy units and their wiring, so
no layout of these banks meets that row, which stays on ``signoff/pending``.

Benches
-------

``benches/pga/op.sp`` holds the PGA at 12 dB with its strings closed (phi
high), its inputs at vcm, the feedback ends tied to the outputs and each
output loaded with 1 pF and 20 nA. It starts Newton's iterations from the
replicas and nodesets of the OTA's benches, solves the operating point from
two starts 10 mV apart, and prints idd_na, the supply current with the 10 nA
reference, and vocm_mv, the outputs' common mode minus vcm. A failed or
moving operating point prints 1e6 and 1000. The bench keeps ngspice's default
solver, about 25 s a run after extraction: with KLU, gmin stepping ends on
a node that has no DC path, at 1 kV, and the bench would pass it. tests/test_benches.py holds it
against a stand-in of known supply current and offset, and a stand-in whose
operating point cannot be solved.

The other benches start Newton's iterations from ``benches/pga/start.inc``:
the outputs, the virtual grounds and the plates of the switched elements at
vcm, damped Newton steps and a 1 TOhm shunt on every node. They also
include ``benches/pga/start_ota.inc``, which starts the OTA's inner nodes
near their levels under the schematic's names. signoff turns these into the
extracted netlist's names (``x0.xota.n1p`` into ``x0.xota_n1p``) in the
decks that it runs, and ``benches/pga/decks.py`` does the same in those of
the command benches. Without them the psrr deck needed source stepping for
each of its three operating points, 27 s a sample against 2 s. An
operating point that Newton's iterations miss falls back on a 2 ms transient
from rest, in which the PGA settles. Without these, at ss and -40 C Newton's
steps on the nulling strings' 110 segments ran out to about 1e10 V, KLU
found the matrix singular, and ngspice's own fallback of 10 us left the PGA
unsettled. The op bench damps its steps too, but takes no shunt, which moves
the supply current by about 0.3 nA and the output common mode by about
0.2 mV.

After extraction, from CI's ``signoff run signoff/pga.toml`` of commit
4ca67f3:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
   * - supply_current (nA), at 1.2 V
     - at most 450
     - 383.5
     - 384.0
     - 382.9
   * - output_cm (mV), 40 mismatch samples at tt
     - within 20
     - -3.3 to 9.5
     -
     -

The 40 samples of the output common mode have a mean of 2.6 mV and a
standard deviation of 3.0 mV.

``benches/pga/tran.sp`` drives twelve tones of 1 mV a side, from 100 Hz to
20 kHz, all whole multiples of 100 Hz, at 12 dB with phi held closed for
0.5 ms and then closed for 333 ns in every 20 us. After 4 ms of settling it
writes the differential input and output of one 10 ms window on a 1 us step.
``python3 benches/pga/gains.py --simulate``, the gains bench's command,
writes ``benches/pga/gains.sp`` once for each of codes 1 to 4 and runs the
four decks side by side, each in its own folder and from its own operating
point with the hold, so that a corner takes one transient's time, about
9 minutes after extraction, instead of four. Each deck writes one file. Both take the stimulus from ``benches/pga/tones.inc``, whose
two phi sources are pulses, so that the end of the hold and every clock edge
are breakpoints of the simulator. They run with KLU, which factors the
extracted netlist's matrix about a hundred times faster than the default
solver (without it no corner finished in 40 minutes), and with Gear's second
order: in a scratch run the trapezoidal rule lost its time step at a clock
edge at the fast corner at -6 dB.

``benches/pga/tones.py`` takes each tone's gain from the DFT of both over the
window, finds the -3 dB points below and above the greatest gain by
interpolating in dB over log frequency between neighbouring tones, and reads
the gain at their geometric mean. With no argument it reads ``tones.txt`` and
prints gain_db, f_low_hz and f_high_hz; with names (``6db 0db m6db m12db``)
it reads ``tones_NAME.txt`` for each and prints gain_NAME, f_low_NAME_hz and
f_high_NAME_hz. It exits non-zero on a file it cannot read, on steps that
are not uniform, on a window shorter than the tones' common period, and on a
band whose edge no tone passes. tests/test_tones.py holds it to a two-pole
response, a tone just either side of the -3 dB point at each edge, two peaks
in either order, two codes of unequal gain named in either order, and
missing and garbled files.

The second simulation is ``benches/pga/tran_ac.py``, run by hand: an .ac of
the schematic at 12 dB with each string replaced by a resistor of its swres
R_eff, read at the same tones through the same band(). At tt with 195.9 MOhm
it gives 11.8226 dB, 195.27 Hz and 7839.0 Hz; ``signoff sim
signoff/pga.toml tran --schematic --corner tt`` of commit 59cfaf3 reads
11.819 dB, 196.0 Hz and 7835.8 Hz.

After extraction, from CI's ``signoff run signoff/pga.toml`` of commit
4ca67f3:

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow
     - fast
   * - gain_12db (dB)
     - 11.5 to 12.5
     - 11.77
     - 11.75
     - 11.77
   * - f_low (Hz)
     - at most 400
     - 196.3
     - 167.8
     - 249.7
   * - f_high (Hz)
     - at least 5000
     - 7362
     - 5937
     - 9245
   * - gain_6db (dB)
     - 5.5 to 6.5
     - 5.79
     - 5.75
     - 5.77
   * - gain_0db (dB)
     - -0.5 to 0.5
     - -0.21
     - -0.24
     - -0.23
   * - gain_m6db (dB)
     - -6.5 to -5.5
     - -6.23
     - -6.26
     - -6.25
   * - gain_m12db (dB)
     - -12.5 to -11.5
     - -12.21
     - -12.24
     - -12.22

At tt the other four codes put the lower corner at 197.0 to 197.6 Hz and
the upper corner at 8.1 to 8.9 kHz, above the 12 dB code's 7.36 kHz, where the
loop gain at the upper corner is least.

Noise
~~~~~

ngspice has no periodic noise analysis, so the noise bench runs .noise with
the strings open and adds their noise afterwards. ``python3
benches/pga/noise.py --simulate``, the bench's command, writes two decks with
the corner's header and netlist and runs them side by side in folders of
their own, because
ngspice runs no .noise with KLU and the clocked transient takes hours after
extraction without it. Both take the circuit from ``benches/pga/noise.inc``:
the PGA at 12 dB with its loads, a differential input of 1 V AC from vin and,
while the strings are open, a noiseless resistor of 196 MOhm (the strings'
value at tt) from each feedback end to the virtual ground that it feeds, so
that leakage alone does not set the virtual grounds' level (design review
V4). Newton's iterations start at vcm, because the open circuit also has an
operating point with the outputs far above vcm (see the loop bench).

``benches/pga/noise.sp`` prints the virtual grounds' common mode, runs
``noise v(outp, outn) vin`` on 261 linear points from 300 Hz to 6.8 kHz, and
two .ac runs on the same points: the differential gain |H| from vin, and the
transimpedance |Z| from a current into vgp to the differential output.
``benches/pga/noise_step.sp`` clocks phi after 10 us, steps a current of
0.25 nA into vgp and out of vgn at 200 us, and writes the differential output
once a clock period, just before each closure. The script fits an
exponential through the samples 0.2, 0.7 and 1.2 ms after the step, takes
R_eff as its settled shift over 2 x 0.25 nA, and prints

  vin_uvrms = sqrt( integral of inoise^2 + 2 x 4kT/R_eff x (|Z| / |H|)^2 )

over the band, with T from the corner, and reff_mohm. When the virtual
grounds lie more than 20 mV from vcm it prints 1000000 instead. A failed
ngspice run, an error line in its output or a file it cannot read exits
non-zero. tests/test_noise.py holds the script to the closed form of a flat
spectrum and of the switched part with |Z| / |H| = 1 / (2 pi f C_I), a step
response of known R_eff with and without an offset, virtual grounds just
inside and just past 20 mV, a step time at exactly and just above half the
current, files that end too early, responses that grow or ring, missing and
garbled files, and stand-ins of ngspice that fail or print an error.

Loop gain
~~~~~~~~~

``benches/pga/loop.sp`` breaks the loop between each output and its
feedback end with the probe of ``benches/pga/loop_probe.inc`` and runs, at
every code by alterparam, one operating point and the two differential
injections from 0.1 Hz to 100 MHz with the strings closed (phi high) and
open (phi low, with the noiseless 196 MOhm x 4 pF / C_F resistors of the
noise bench). The open state starts Newton's iterations from the closed
state's solution: from nodesets at vcm alone, it found a second operating
point at ff and -40 C at 6 and 0 dB, with the outputs 130 mV above vcm, the
virtual grounds 12 and 55 mV from it and a loop gain of 0.13 at 0.1 Hz,
which the 20 mV rule below caught. The deck writes the return ratio and the
virtual grounds' offset to one file a run, and ``benches/pga/loop.py`` prints
pm_deg, the lesser of the two states at -12 dB, and pm_min_deg, the least of
all ten. A run reads -180 deg when its virtual grounds lie more than 20 mV
from vcm, its phase at 0.1 Hz lies more than 90 deg from 0 (positive
feedback), its loop gain there is below 1, it has no falling unity crossing,
or a crossing's margin lies outside -180 to 180 deg (design review F1).
tests/test_loop.py holds it to the exact margin of a two-pole loop, a
three-pole loop past instability, the same loop reversed in sense, virtual
grounds and phases just either side of their limits, two crossings in
either order, and the worst run moved between codes and states.

A hand calculation at -12 dB and tt from the solver's figures (gm1 =
2.15 uS, gm2 = 2.42 uS, C_c = 1.64 pF, R_z = 1.68 MOhm and its 0.32 pF to
the substrate in ``blocks/pga/sizing.json``) takes the feedback factor as
0.94 (C_F of 16 pF against R_I of 1.1 MOhm and the input pair's gates),
about 1.8 pF on each output, and 0.15 pF on the first stage's output plus
half the nulling string's capacitance. It gives a unity-gain frequency of
0.94 gm1 / (2 pi C_c) = 197 kHz, the second pole at 214 kHz, the nulling
zero 1 / (2 pi C_c (R_z - 1/gm2)) at 76 kHz and its pole at 305 kHz, and a
margin of 90 - 42.6 + 68.8 - 32.8 = 83.4 deg. The schematic's loop bench at
tt reads 172 kHz and 81.6 deg (``signoff sim signoff/pga_crossings.toml loop
--schematic --corner tt``), and after extraction 74.34 deg. The hand figure
lies above the schematic's by the load and pole estimates that it leaves
out. A return ratio of the
wrong sign would read 180 deg at 0.1 Hz, and a phase of the wrong sign would
put the margin past 180 deg, and both print -180 deg.

Common mode and start-up
~~~~~~~~~~~~~~~~~~~~~~~~

``benches/pga/cmstep.sp`` steps vcm by 20 mV at 300 us, with phi clocked
after a 10 us hold and the input source at 0.6 V, at every code, and writes
the outputs' common mode and vcm. ``benches/pga/cmstep.py`` takes the level
before the step over 100 us and after it over the last clock period, and
prints overshoot_pct, the greatest over the codes. A common mode that drifts
by more than 1 % of the step between the first and last two clock periods
before it, or that settles more than 10 % off the step, reads 1000.

``benches/pga/startup.sp`` ramps the supply, vcm, ibias and the loads from
0 V in 10 us, so the PGA starts from the all-zero state, with the input
source at 0.6 V throughout so that nothing but the PGA lifts the virtual
grounds. phi is held closed for 0.5 ms and then clocked, and the run lasts
15 ms at 12 dB. A second run starts powered at -12 dB from its operating
point with phi held, steps the code to 12 dB at 0.6 ms with the hold, and
lasts another 7 ms. ``python3 benches/pga/startup.py --simulate``, the
bench's command, writes both decks from ``benches/pga/startup.sp`` and runs
them side by side, and the script then prints settle_ms for each run:
the time after which both outputs stay within 20 mV of vcm, the
differential output within 20 mV of zero and the virtual grounds' common
mode within 20 mV of vcm. A run still outside at its end, or a code step
that was not settled before the step, reads 15. tests/test_cmstep.py and
tests/test_startup.py hold both scripts to each limit just either side, the
worst code or term in either order, a run not settled before its step,
damped rings of known overshoot, and missing and garbled files.

After extraction, from CI's ``signoff run signoff/pga.toml`` of commit
4ca67f3:

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow
     - fast
   * - noise (uVrms)
     - at most 30
     - 25.03
     - 29.32
     - 20.77
   * - of which the switched strings (uVrms)
     -
     - 7.42
     - 7.12
     - 7.69
   * - R_eff of the noise bench (MOhm)
     -
     - 193.9
     - 210.7
     - 171.2
   * - phase_margin (deg), -12 dB
     - at least 50
     - 74.34
     - 75.48
     - 72.69
   * - phase_margin_codes (deg)
     - at least 50
     - 74.34
     - 75.48
     - 72.69
   * - cm_overshoot (%)
     - at most 20
     - 1.33
     - 1.71
     - 0.97
   * - startup (ms), power-up
     - at most 5
     - 0.255
     - 0.315
     - 0.195
   * - startup (ms), code 4 to 0
     - at most 5
     - 0
     - 0
     - 0

The lowest margin falls at -12 dB with the strings closed at every corner.
The code step never takes the PGA past the 20 mV limits, because the
unselected plates that it joins are parked at vcm. The swres bench reads 207.5, 220.6 and 181.5 MOhm after extraction at
the three corners (CI's run of commit 4ca67f3), so the string in the PGA
reads 4 to 7 % lower than alone. On the schematic at tt the two agree within
0.7 % (197.2 against 195.9 MOhm), so the difference comes with extraction;
which of the PGA's extracted wiring causes it was not traced. That share of the noise is 7.4 uVrms of 25.0, so 7 % on R_eff moves
the total by about 0.3 %.

Crossings
~~~~~~~~~

``signoff/pga_crossings.toml`` adds eight corners to the specification's
three: the four crossings of ``signoff/crossings_passives.toml``, ff at 85 C
and 1.32 V, tt at 85 C, and sf and fs at 85 C and 1.32 V with bcs passives.
The benches of commit 59cfaf3 ran there once, outside CI, after
extraction, and the startup bench at slow_cold those of commit 4ca67f3,
which run the same two decks side by side::

  signoff sim signoff/pga_crossings.toml tran -j 4 \
      --corner slow_cold,fast_hot_1v08,slow_passives_best,fast_passives_worst
  signoff sim signoff/pga_crossings.toml startup noise -j 3 \
      --corner slow_cold,fast_hot_1v08,tt_hot
  signoff sim signoff/pga_crossings.toml loop cmstep -j 4 \
      --corner slow_cold,fast_hot_1v08,fast_hot_1v32,slow_passives_best
  signoff sim signoff/pga_crossings.toml loop -j 4 \
      --corner fast_passives_worst,tt_hot,sf_hot,fs_hot
  signoff sim signoff/pga_crossings.toml op --samples 0 -j 3 \
      --corner slow_cold,fast_hot_1v08,slow_passives_best,fast_passives_worst,tt_hot

.. list-table::
   :header-rows: 1

   * - crossing
     - gain_12db (dB)
     - f_low (Hz)
     - f_high (Hz)
     - startup (ms)
     - noise (uVrms)
   * - slow_cold: ss, 1.08 V, -40 C, wcs
     - 11.81
     - 122.5
     - 6127
     - 0.43
     - 21.56
   * - fast_hot_1v08: ff, 1.08 V, 85 C, bcs
     - 11.68
     - 315.8
     - 8826
     - 0.16
     - 28.88
   * - slow_passives_best: ss, 1.08 V, 85 C, bcs
     - 11.69
     - 309.4
     - 8720
     -
     -
   * - fast_passives_worst: ff, 1.32 V, -40 C, wcs
     - 11.81
     - 129.7
     - 6321
     -
     -
   * - tt_hot: tt, 1.2 V, 85 C
     -
     -
     -
     - 0.225
     - 28.87

.. list-table::
   :header-rows: 1

   * - crossing
     - phase_margin (deg)
     - phase_margin_codes (deg)
     - cm_overshoot (%)
     - supply_current at 1.2 V (nA)
   * - slow_cold
     - 78.33
     - 78.33
     - 1.14
     - 368.5
   * - fast_hot_1v08
     - 66.59
     - 66.25
     - 5.74
     - 412.0
   * - fast_hot_1v32: ff, 1.32 V, 85 C, bcs
     - 66.15
     - 65.60
     - 5.73
     -
   * - slow_passives_best
     - 65.12
     - 65.12
     - 6.43
     - 384.0
   * - fast_passives_worst
     - 73.79
     - 73.79
     -
     - 382.9
   * - tt_hot
     - 71.13
     - 70.69
     -
     - 391.4
   * - sf_hot: sf, 1.32 V, 85 C, bcs
     - 65.04
     - 64.55
     -
     -
   * - fs_hot: fs, 1.32 V, 85 C, bcs
     - 65.47
     - 64.96
     -
     -

Every figure meets its row. The phase margin has the least room with bcs
passives at 85 C, where the nulling resistor is lowest and 1/g_m2 highest:
64.55 deg at -6 dB and 65.04 deg at -12 dB with the strings closed, at
sf, 1.32 V and 85 C. The schematic reads
76.5 deg at slow_passives_best (``signoff sim signoff/pga_crossings.toml loop
--schematic``), so extraction costs the loop about 11 deg there, and gains
it about 8 deg at -40 C with wcs passives, where the schematic's least
margin over the codes is 69.6 deg at slow_cold and 65.8 deg at
fast_passives_worst. The lower corner is highest, 315.8 Hz against 400 Hz,
with bcs passives at 85 C, where rhigh is lowest, and the noise is highest
there too, 28.88 against 30 uVrms, where the strings' R_eff falls to
131.9 MOhm. In the clocked start-up at 12 dB at ff, 85 C and 1.08 V, where
the open select gates leak most, every term of the start-up limit, the
virtual grounds' common mode included, stays within 2.6 mV of its target
over the last millisecond of both runs, and within 3.0 mV at tt and 85 C
(design review S6 and V3). At ss and -40 C the virtual grounds' common mode
sits about 14.5 mV below vcm in clocked use, the largest term there. Both code steps
stay inside the 20 mV limits throughout.

Stretch rows
~~~~~~~~~~~~

``benches/pga/thd.sp`` drives a 1 kHz sine of 25.8 mV a side at 12 dB, so
that the differential output swings 400 mVpp, with phi clocked as in the
tran bench, and writes four whole periods after 4 ms of settling on a 1 us
step. ``benches/pga/thd.py`` takes harmonics 1 to 5 by single-bin DFTs over
the whole periods and prints thd_db, the root sum of squares of harmonics 2
to 5 over the fundamental, and swing_mvpp. It refuses a window whose step
does not divide the period, fewer than four periods and a missing
fundamental. tests/test_thd.py holds it to a pure tone, a second harmonic of
-40 dBc, harmonics 2 and 3 summed by hand, a fifth harmonic that counts and a
sixth that does not, the clock's ripple, and windows that are not coherent.

``benches/pga/psrr.sp`` runs the noise bench's circuit, strings open with
the noiseless stand-in, and prints psrr_db, the differential gain from the
input over the differential output from a 1 V AC supply at 1 kHz. Virtual
grounds more than 20 mV from vcm print 0 dB. Without mismatch the two sides
cancel, so the row is held over 40 mismatch samples at tt.

After extraction, from CI's ``signoff run signoff/pga.toml`` of commit
4ca67f3:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
   * - thd (dB)
     - at most -40
     - -91.6
     - -79.1
     - -97.8
   * - output swing of the thd bench (mVpp)
     -
     - 400.4
     - 400.7
     - 397.2
   * - psrr (dB), 40 samples at tt
     - at least 40
     - 67.2 to 86.3
     -
     -

The second harmonic leads at tt and slow (-81.6 dBc at slow), and the fourth
at fast. The area row stays missed at 191,955 um2, for the reasons under
Layout.

Hand-over views
---------------

``bladesizer views pga`` writes three views into ``blocks/pga``, where they
are committed, and ``make views`` writes the same into ``build/views``, where
signoff's rebuilt check holds the committed ones equal to them.

.. list-table::
   :header-rows: 1

   * - view
     - contents
     - checked by
   * - ``pga.sym``
     - xschem symbol, pins in the netlist's port order, inputs left, outputs
       right, supplies top and bottom
     - tests/test_views_symbol.py netlists a schematic that places it with
       ``xschem -n -s -q -x`` under an empty HOME and compares the instance's
       nets with the ports of ``blocks/pga/pga.spice``
   * - ``pga.lef``
     - CLASS BLOCK abstract of ``build/gds/pga.gds``: each port's landing
       under its label as the pin, with the metal joined to it inside a
       channel to the nearest edge, and every other metal from Metal1 to
       TopMetal1 under OBS
     - signoff's lef check (size, pins on their own nets, all metal covered);
       tests/test_views_lef.py on a small drawn cell
   * - ``pga.va``
     - Verilog-A model: gain C_I / C_F by the code pins, a first-order lower
       corner from the strings' R_eff at tt and a first-order upper corner a
       code, the outputs at vcm, white input noise and the supply current,
       compiled with OpenVAF into ``build/views/pga.osdi``
     - tests/test_views_model.py: an .ac at every code against the
       parameters, and ``benches/pga/model.sp``, the tran bench's twelve
       tones on the model, against the extracted PGA's figures at tt

The model takes the capacitor ratios, R_I and R_eff from the design files,
and the upper corners, the supply current and the noise from the extracted
runs, because the OTA's loop gain holds the upper corners below
1 / (2 pi R_I C_I). At tt and 12 dB ``benches/pga/model.sp`` reads
11.7911 dB, 194.58 Hz and 7679.4 Hz through ``benches/pga/tones.py``, against
11.7749 dB, 196.31 Hz and 7362.2 Hz of the extracted PGA in CI's run of
commit 4ca67f3; the test holds them within 0.2 dB and 10 %. The upper corner
reads 4.3 % high because tones.py measures 3 dB below the peak and the model
takes the measured corner as its filter's own.

``bladesizer datasheet pga`` writes the datasheet above, with its two plots,
from a signoff run's folder.

Own extraction estimate
-----------------------

``bladesizer extract pga`` estimates the wiring capacitance of
``build/gds/pga.gds`` before signoff runs. It would run klayout-pex where its
``kpex`` command or module is installed; this project's Python 3.11 has
neither (klayout-pex needs 3.12), and the report says so. Otherwise it traces
the nets from Metal1 to TopMetal2 through the vias with KLayout's
LayoutToNetlist, names them by the top cell's labels, and gives each the
area and perimeter capacitance to substrate of the kit's Magic extraction
rules (nominal variant). It leaves out coupling between nets, the shielding
of one metal by another and the devices. With ``--compare`` it reads a
signoff report's pga.wiring_fF beside its total.

For the layout of commit 4ca67f3 it gives 5,967.3 fF over 423 nets, against
10,486.6 fF of signoff's pex in CI's run of that commit, a ratio of 0.57.
By the same rules the capacitor array's Metal5 over its Metal4 shield, about
72,800 um2, is about 4,900 fF of overlap at 67.2 aF/um2, which the estimate
counts as Metal5 to substrate at 7.1 aF/um2; that calculation from the rules,
not a separate run of Magic, accounts for most of the difference. The largest net of the
estimate (1,641 fF) is that shield with the dummy plates, which meets vss
only through the substrate ties and so stays a net of its own.
tests/test_extract.py holds it to two parallel Metal2 wires by hand, a via
joining two layers, labels below the top cell, and a missing rules file or
GDS.

Checks and faults
-----------------

``bladesizer check pga`` reads ``build/gds/pga.gds`` and holds the OTA's input
pair inside its closed ptap ring on vss, as it stands in the whole cell.
Four planted faults run in signoff's faults check:

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - caught by
   * - no_guard_ring
     - ``tests/faults/no_guard_ring.patch`` takes the input pair's ring out
       of the OTA's generator
     - ``bladesizer check pga``, which reports all eight units of the pair
   * - open_cmfb
     - ``tests/faults/open_cmfb.patch`` leaves out the cmfb trunk between the
       sense pairs and the first-stage loads
     - lvs of pga_ota, one net of the schematic split in two in the layout
   * - halved_cf
     - ``tests/faults/halved_cf.patch`` draws and netlists every C_F unit at
       half its area (18.22 um square); tran_ac.py on its schematic
       reads 17.58 dB at 12 dB
     - spec:gain_12db after extraction: 17.48 to 17.52 dB in CI's run of
       commit 4ca67f3
   * - no_powerup_hold
     - ``tests/faults/no_powerup_hold.patch`` takes the 0.5 ms hold of phi
       after power-up out of the startup bench, so that the strings start
       clocked and the virtual grounds rise through R_eff (C_I + C_F); on
       the schematic of commit 5a4ea9d the power-up run read 12.2, 13.5 and
       9.5 ms at tt, slow and fast against 0.25, 0.30 and 0.20 ms with the
       hold
     - spec:startup after extraction: in CI's run of commit 4ca67f3 three
       of six runs never settle (15 ms)

Limits of this layout
---------------------

The strings of the two sides stand apart, p on the left and n on the right,
not interleaved. The routes are single wires of minimum width with single-cut
vias. The select gates' and strings' supplies join each instance at one pin.
tests/test_pga_layout.py holds the floorplan (no two instances overlap, the n
side mirrors the p side) and the ports' landings on the grid; the routed cell
is held by signoff's drc, lvs and pex in CI.
