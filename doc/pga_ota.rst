pga_ota
=======

pga_ota is the PGA's fully differential two-stage Miller OTA. An NMOS input
pair in weak inversion drives PMOS loads, and a PMOS common-source stage with
NMOS current sinks drives each output. Each half is compensated by a Miller
capacitor with a series nulling resistor. The output common mode is sensed by
back-to-back pseudo-resistors with a sense capacitor beside each, and a small
NMOS pair compares the sensed level (cms) with vcm and steers the gates of the
first-stage loads through a diode-connected PMOS. Every current is mirrored
from the 10 nA reference that flows into ibias.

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
   * - cms
     - output
     - sensed output common mode, behind pseudo-resistors of gigaohms, so it
       may be loaded by gates only
   * - ibias
     - input
     - 10 nA reference current flowing into the pin

First-order sizing
------------------

Every NMOS current source is a whole number of 0.5/16 um fingers of 10 nA
each. The tail has 12 (120 nA), each output sink 6 (60 nA, which with the
squarer's 20 nA load makes 80 nA in each second-stage device) and the CMFB tail
6 (60 nA). With the reference and both loads this is 350 nA.

Each input device carries 60 nA in 64/4 um, below 1 nA per square, which is
deep weak inversion. There gm/ID is close to 1/(n U_T), about 31 /V at 27 C,
so gm1 is near 1.9 uS. The 256 um2 of gate a device keep the pair's flicker
noise within the PGA's noise budget.

The loads and the CMFB diodes are 0.5/16 um PMOS fingers at 30 nA each, where
gm/ID is about 12. Each load has 2 fingers and each diode 1, which carries half
the CMFB tail, so the CMFB mirror has a ratio of 2. The second-stage device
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

The common-mode loop runs through the CMFB pair, the diode and the load gates.
Its second pole sits on the diode's gate, gm7 over the gate capacitance of the
diode and both loads. The diode's 30 nA and the mirror ratio of 2 keep that
pole well above the loop's crossover. The CMFB pair is 4 fingers of 4/1 um a
side, wide enough that its gate sits about 0.15 V above its source, where its
gate current is small against what the pseudo-resistors conduct at a few
millivolts. The sense capacitors of
0.4 pF are large against the pair's gate and the wiring on cms, which would
otherwise divide a common-mode step and show as overshoot. The pseudo-resistors
only set the DC level. Four fingers of 2/0.13 um a device keep a pair near
2 GOhm at ff and -40 C, so the CMFB pair's gate current lifts the outputs by a
millivolt or less.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - devices
     - kind
     - finger W/L (um)
     - fingers
   * - reference, tail, sinks, CMFB tail
     - nmos
     - 0.5/16
     - 1, 12, 6 + 6, 6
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
   * - CMFB pair
     - nmos
     - 4/1
     - 4 a side
   * - pseudo-resistors
     - pmos
     - 2/0.13
     - 4 a device, 4 devices
   * - Miller capacitors
     - cap_cmim
     - 36.5 x 36.5
     - 2
   * - sense capacitors
     - cap_cmim
     - 16.5 x 16.5
     - 2
   * - nulling resistors
     - rhigh
     - 0.5/42
     - 8 in series a side

Layout
------

The cell is 230.1 um wide and 82.6 um high (19015 um2). The two halves are
mirror images about the vertical axis. The input pair is a common-centroid
array, ABBA over two rows with a dummy finger at each end of every row, inside
a closed ptap ring tied to vss. The loads, diodes and second stage share one
n-well inside a closed ntap ring tied to vdd. Each pseudo-resistor n-well is
tied to the device's own source node (outp, outn or cms). The nulling strings
lie beside the input stage and the Miller capacitors outside them.

Own checks
----------

``bladesizer check pga_ota`` holds the netlist to its own mirror image under
the net pairs of the two halves (inp and inn, outp and outn, n1p and n1n, zp
and zn, the inner nets of the nulling strings, midp and midn). It also holds
four common-centroid groups to 0.1 um between their members' centroids: the
input pair, the CMFB pair, the first-stage loads, and the tail with the CMFB
tail and the reference. In ``make check`` of this release every one of the 45
devices has a mirror partner, and the centroids of every group coincide.

Figures
-------

The OTA's own rows, after extraction at the three corners of the PGA's
specification, from ``signoff run signoff/pga.toml`` of this release. Where a
bench prints a figure for every gain code, the worst code is given. Only
ota_cm_overshoot is a binding row; the others are stretch rows of the project.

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
     - 385.5
     - 386.1
     - 384.4
   * - ota_dc_gain (dB)
     - at least 60
     - 73.6
     - 68.9
     - 79.2
   * - ota_ugf (kHz), -12 dB network
     - at least 50
     - 115.3
     - 85.5
     - 168.5
   * - ota_phase_margin (deg), -12 dB network
     - at least 60
     - 79.2
     - 80.0
     - 77.2
   * - ota_phase_margin_codes (deg), every code
     - at least 60
     - 77.3
     - 78.4
     - 75.4
   * - ota_cm_overshoot (%), every code
     - at most 20
     - 7.3
     - 6.5
     - 10.6
   * - ota_gain_step (ms), with the hold
     - at most 5
     - 0.22
     - 0.22
     - 0.22
   * - ota_cms_load (mV), 1 pA from cms
     - within 20
     - 0.30
     - 0.22
     - 0.86

The extraction gave 682.6 fF of wiring capacitance.

Cold, slow silicon
------------------

The pseudo-resistors conduct by subthreshold and junction currents at zero
bias, which fall by more than two decades from ff to ss at -40 C. At ss and
-40 C, a crossing of the specification's ranges that is not a locked corner,
a pair reaches about a teraohm. ``signoff sim signoff/pga.toml BENCH --corner
slow --at temp=-40`` then finds no converged operating point for the OTA
benches, and their transient runs show the output common mode 25 to 50 mV above
vcm and still moving. The crossing stays open on ``signoff/pending`` until the
sensing is mended.
