pga_ota
=======

pga_ota is the PGA's fully differential two-stage Miller OTA. An NMOS input
pair in weak inversion drives PMOS loads, and a PMOS common-source stage with
NMOS current sinks drives each output. Each half is compensated by a Miller
capacitor with a series nulling resistor. The common-mode feedback compares
each output with vcm in an NMOS pair of its own. The output-side drains of
both pairs are summed in a diode-connected PMOS, which steers the gates of the
first-stage loads. Every current is mirrored from the 10 nA reference that
flows into ibias.

The sizes in ``blocks/pga/design.toml`` come from the first-order calculation
below until the sizing solver exists. ``bladesizer netlist pga_ota`` renders ``blocks/pga/pga_ota.spice`` and
``bladesizer draw pga_ota`` draws ``build/gds/pga_ota.gds``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.2 V supply and ground
   * - inp, inn
     - input
     - gates of the input pair; inp drives outp in phase
   * - outp, outn
     - output
     - differential output, common mode at vcm
   * - vcm
     - input
     - common-mode target, gate input only
   * - ibias
     - input
     - 10 nA reference current flowing into the pin

First-order sizing
------------------

Every NMOS current source is a whole number of 0.5/16 um fingers of 10 nA
each. The tail has 12 (120 nA), each output sink 6 (60 nA, which with the
squarer's 20 nA load makes 80 nA in each second-stage device) and each of the
two CMFB tails 3 (30 nA). With the reference and both loads this is 350 nA.

Each input device carries 60 nA in 64/4 um, below 1 nA per square, which is
deep weak inversion. There gm/ID is close to 1/(n U_T), about 31 /V at 27 C,
so gm1 is near 1.9 uS. The 256 um2 of gate a device keep the pair's flicker
noise within the PGA's noise budget.

The loads and the CMFB diodes are 0.5/16 um PMOS fingers at 30 nA each, where
gm/ID is about 12. Each load has 2 fingers and each diode 1, which carries one
CMFB tail, so the CMFB mirror has a ratio of 2. The second-stage device
carries 80 nA in 12/4 um, about 27 nA per square, where gm/ID is near 25 and
gm2 near 2 uS. Its source-gate voltage of about 0.3 V sets the first-stage
outputs and leaves the loads about 0.3 V of source-drain voltage against a
saturation voltage near 0.17 V.

The loop crosses unity near beta gm1 / (2 pi C_c). Above the PGA's upper
corner beta is close to 1, so C_c = 2 pF gives about 150 kHz. At 12 dB the
loop gain at 9 kHz is then gm1 / (2 pi 9 kHz C_c) = 16 times beta, which is
about 0.28 there, so the loop gain stays above 4 at the upper corner.

The output load reaches about 5 pF at the -6 dB code, where the parked C_I
units return the selected ones to vss around R_I. The output pole gm2 / (2 pi
C_L) then falls to about 64 kHz, below the crossover, and the nulling resistor
places a left-half-plane zero against it. R_z = 1 MOhm puts the zero at
1 / (2 pi C_c (R_z - 1/gm2)), about 160 kHz. R_z is 8 rhigh segments of
0.5/42 um in series, 8 x 1360 x 42 / 0.46 = 0.99 MOhm.

Common-mode feedback
--------------------

Each output drives the gate of one device of a CMFB pair, whose other device
sits on vcm. The two pairs have tails of their own, so a differential swing
raises the output-side current of one pair as much as it lowers that of the
other, and their sum in the diode holds. The sum changes only with the output
common mode. A single pair on the averaged outputs would need a resistive or
capacitive divider, and the pseudo-resistors of the first OTA reached about a
teraohm at ss and -40 C, where the operating point no longer converged. The
two-pair sense has no node that carries the output common mode, so nothing
outside the OTA can tap it.

A common-mode error of the outputs moves the diode current by g_m5 times the
error, where g_m5 belongs to one sense device at 15 nA, and each load by twice
that. The common-mode loop therefore has a transconductance of 2 g_m5 into the
first-stage outputs, against g_m1 for the differential loop, and both are
compensated by the same Miller capacitors. In weak inversion the ratio is
fixed by the currents alone: 2 g_m5 / g_m1 = 2 x 15 / 60 = 0.5. The
common-mode loop has no feedback factor below 1, so its crossover would then
sit close to the differential one, and its output pole is lower because the
feedback network loads the outputs in common mode through C_F and C_I. With
sense devices of 4/1 um in weak inversion, a sign-off run during the change
(not kept) showed the step overshooting by 21.7 % at ff and 85 C after
extraction.

The sense devices are therefore narrow and long, 0.3/16 um with 2 fingers,
where 15 nA is moderate inversion. Source followers of the two geometries at
their currents and the typical corner, body effect included, give 26 /V for a
sense device against 37 /V for an input device, so 2 g_m5 / g_m1 is about
0.35 and the common-mode crossover falls by about a third.

The price is a larger common-mode offset. The loop settles where the sense
pairs deliver exactly what the load mirror asks, so a current error in the
mirror or the tails shows at the outputs divided by g_m5. The drain of a load
sits about 0.3 V below vdd and that of its diode about 0.47 V. A ratio error
of a few percent from that difference would account for the 2 to 6 mV by
which the outputs sit above vcm, though the error was not simulated apart.

The second pole of the common-mode loop sits on the diode's gate, g_m7 over the
gate capacitance of the diode and both loads, well above the crossover for the
diode's 30 nA and the mirror ratio of 2. Each output carries the gate of one
sense device, 9.6 um2, and no DC current.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - devices
     - kind
     - finger W/L (um)
     - fingers
   * - reference, tail, sinks, CMFB tails
     - nmos
     - 0.5/16
     - 1, 12, 6 + 6, 3 + 3
   * - input pair
     - nmos
     - 4/4
     - 4 units of 4 a side
   * - loads, CMFB diodes
     - pmos
     - 0.5/16
     - 2 + 2, 1 + 1
   * - second stage
     - pmos
     - 4/4
     - 3 a side
   * - CMFB pairs
     - nmos
     - 0.3/16
     - 2 a device, 4 devices
   * - Miller capacitors
     - cap_cmim
     - 36.5 x 36.5
     - 2
   * - nulling resistors
     - rhigh
     - 0.5/42
     - 8 in series a side

Layout
------

The cell is 215.5 um wide and 66.2 um high (14267 um2). The two halves are
mirror images about the vertical axis. The input pair is a common-centroid
array, ABBA over two rows with a dummy finger at each end of every row, inside
a closed ptap ring tied to vss. The CMFB pairs share one ptap ring below it,
two rows in which each pair is common-centroid in itself and the outn pair
mirrors the outp pair. The sinks form seven rows of three columns with the
tail and reference in the middle column. The loads, diodes and second stage
share one n-well inside a closed ntap ring tied to vdd. The nulling strings
lie beside the input stage and the Miller capacitors outside them.

Own checks
----------

``bladesizer check pga_ota`` holds the netlist to its own mirror image under
the net pairs of the two halves (inp and inn, outp and outn, n1p and n1n, zp
and zn, the inner nets of the nulling strings, ctailp and ctailn). It also
holds five common-centroid groups to 0.1 um between their members' centroids:
the input pair, each CMFB pair, the first-stage loads, and the tail with the
reference. In ``make check`` of this release every one of the 42 devices has a
mirror partner, and the centroids of every group coincide.

Benches
-------

Every bench runs one OTA a simulation, and the gain codes one after another
by alterparam, because ngspice found no operating point for several OTAs in
one matrix at the cold corners. The transient operating point is switched off
(``optran 1 1 1 0 0 0``), so an operating point that Newton iterations, gmin
stepping and source stepping cannot reach fails instead of taking the end of a
short transient. Newton starts from nodesets on the outputs, the virtual
grounds and the inner nets n1p, n1n, cmfb, cmo, tail, ctailp and ctailn. The
inner levels come from replicas in the bench (the second stage at 80 nA, a
load diode at 30 nA, one side of the input pair at 60 nA and one sense device
at 15 nA), solved first with the OTA and its sources at 0 V, and a test holds
the replicas to the sizes of the netlist. The nodesets are
released after the first iterations, so they only choose where Newton starts.
Each operating point is solved a second time from nodesets 10 mV higher, and
when the outputs of the two solutions differ by 1 mV or more, every figure of
that run fails. A node left near its nodeset or a second solution shows that
way. A failed operating point prints vocm_mv = 1000, pm -180, idd_na = 1e6
and dc_gain_db = -100.

The cmstep bench prints 1000 % when the output common mode moves by more than
0.2 mV (1 % of the step) in the 99 us before the step, or settles more than
2 mV off the 20 mV step. The gain-step bench reads 15 ms when the amplifier was
not within its limits before the code step.

Figures
-------

The OTA's own rows, after extraction at the three corners of the PGA's
specification, from ``signoff run signoff/pga.toml`` of this release. Where a
bench prints a figure for every gain code, the worst code is given. The
common-mode rows are binding rows of the project and run at -40, 27 and 85 C at
every corner, of which the worst temperature is given. The other rows are
stretch rows at the corners' own temperatures.

The phase margins are read at the falling unity crossings of the loop gain,
with the phase referred to 0.1 Hz, and the lowest is printed. A loop that
shows positive feedback at 0.1 Hz, never falls through unity or has a margin
outside -180 to 180 deg prints -180.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
   * - ota_supply_current (nA)
     - at most 400
     - 383.5
     - 383.9
     - 382.9
   * - ota_dc_gain (dB)
     - at least 60
     - 74.3
     - 70.0
     - 79.5
   * - ota_ugf (kHz), -12 dB network
     - at least 50
     - 122.4
     - 90.6
     - 178.8
   * - ota_phase_margin (deg), -12 dB network
     - at least 60
     - 81.7
     - 82.9
     - 79.2
   * - ota_phase_margin_codes (deg), every code
     - at least 60
     - 79.4
     - 80.8
     - 77.1
   * - ota_output_cm (mV), every code, -40 to 85 C
     - within 20
     - 5.1
     - 5.6
     - 5.4
   * - ota_output_cm_mismatch (mV), 40 samples
     - within 20
     - -1.7 to 9.2
     -
     -
   * - ota_cm_overshoot (%), every code, -40 to 85 C
     - at most 20
     - 8.1
     - 2.9
     - 16.6
   * - ota_gain_step (ms), with the hold
     - at most 5
     - 0.21
     - 0.21
     - 0.21

Crossings
---------

``signoff sim signoff/pga.toml ota ota_loop ota_cmstep ota_gain_step --at
temp=-40,27,85`` on the extracted netlist of this release gives the figures
below at each corner and temperature, the worst code each.

.. list-table::
   :header-rows: 1

   * - corner, temperature
     - supply (nA)
     - gain (dB)
     - UGF (kHz)
     - PM -12 dB (deg)
     - PM codes (deg)
     - output CM (mV)
     - overshoot (%)
     - gain step (ms)
   * - tt, -40 C
     - 376.2
     - 77.7
     - 231.7
     - 80.3
     - 80.3
     - 2.8
     - 1.1
     - 0.21
   * - tt, 27 C
     - 383.5
     - 74.3
     - 122.4
     - 81.7
     - 79.4
     - 3.9
     - 2.6
     - 0.21
   * - tt, 85 C
     - 390.5
     - 71.6
     - 86.9
     - 71.0
     - 69.4
     - 5.1
     - 8.1
     - 0.20
   * - ss 1.08 V, -40 C
     - 369.0
     - 75.6
     - 274.7
     - 73.0
     - 73.0
     - 3.3
     - 0.5
     - 0.21
   * - ss 1.08 V, 27 C
     - 377.0
     - 72.4
     - 145.4
     - 88.1
     - 87.8
     - 4.5
     - 1.5
     - 0.21
   * - ss 1.08 V, 85 C
     - 383.9
     - 70.0
     - 90.6
     - 82.9
     - 80.8
     - 5.6
     - 2.9
     - 0.21
   * - ff 1.32 V, -40 C
     - 382.9
     - 79.5
     - 178.8
     - 79.2
     - 77.1
     - 2.4
     - 4.7
     - 0.21
   * - ff 1.32 V, 27 C
     - 389.3
     - 75.9
     - 111.3
     - 67.6
     - 65.7
     - 3.5
     - 12.2
     - 0.21
   * - ff 1.32 V, 85 C
     - 404.3
     - 71.1
     - 89.4
     - 57.8
     - 57.3
     - 5.4
     - 16.6
     - 0.21

Over 40 mismatch samples at tt the output common mode lies between -2.6 and
8.1 mV at -40 C, -1.7 and 9.2 mV at 27 C and -0.8 and 10.5 mV at 85 C, with a
standard deviation near 2.7 mV. Hot and fast silicon is the weak crossing: the
supply current reaches 404 nA, past the 400 nA of the stretch row, and the
lowest phase margin falls to 57.3 deg, while the rows that hold those limits
run at the corners' own temperatures. Both stay on the crossings study of
``signoff/pending``.
