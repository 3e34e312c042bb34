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

The sizes come from ``bladesizer size pga``, which writes
``blocks/pga/sizing.json``. ``bladesizer netlist pga_ota`` renders
``blocks/pga/pga_ota.spice`` from it and ``bladesizer draw pga_ota`` draws
``build/gds/pga_ota.gds``.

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

Device tables
-------------

``bladesizer gmid`` sweeps sg13_lv_nmos and sg13_lv_pmos at the three corners
of the PGA's specification and at the crossings of ``signoff/crossings.toml``:
ss at 1.08 V and -40 C, and ff at 85 C at 1.08 V and at 1.32 V. A table
depends on the process and the temperature alone, so the two hot crossings
share one, and the command runs one ngspice job a device and table. Every
table point is one finger of a tabulated width, because the kit's lv devices
do not scale with finger width, and every matched or mirrored group is drawn
in fingers of one width.

.. list-table::
   :header-rows: 1

   * - axis
     - points
   * - VGS
     - -0.4 to 1.2 V in 10 mV steps
   * - VDS
     - 0.05 to 0.25 V in 12.5 mV steps, to 0.5 V in 25 mV steps, 0.55 and
       0.6 V, and to 1.2 V in 100 mV steps (35 points)
   * - VSB
     - 0 to 0.8 V in 0.2 V steps
   * - L
     - 0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1, 1.4, 2, 2.8, 4, 5.6, 8, 11.3, 16 um
   * - finger width
     - 0.3, 0.5, 1, 2, 4 um

Each point holds PSP's ids, gm, gds, gmb, the intrinsic cgg, cgd and cdd, the
overlaps cgsol and cgdol, the drain junction cjd, and the noise densities sid
and sfl, in single precision. The intrinsic capacitances alone miss most of a
drain's load (at L = 5 um the gate-drain overlap is about a hundred times the
intrinsic cgd), so the solver adds the overlaps to the gate and the junction
and overlap to the drain. A table file holds about 70 MB, and 100 MB once
loaded. The solver loads only the finger widths of its groups, about 65 MB a
table.

Below saturation the output conductance falls by a decade every few thermal
voltages, and the drain capacitance moves with it. The first tables held VDS
at 0.1, 0.3, 0.6 and 0.9 V only and read 7.9 times the gds of a long PMOS in
weak inversion at 0.2 V (finding T1 of the design review). A first denser
axis in 25 mV steps up to 0.35 V still missed gds by up to 16 % and the drain
capacitance by up to 21 % below 0.15 V (a scratch run during this change, not
kept). The steps above hold every figure the solver uses within 10 % of
ngspice halfway between two nodes, and a table whose VDS axis leaves a wider
step is refused as incomplete.

A lookup by current density finds VGS at each neighbouring node from the
drain current and interpolates between the nodes in VDS, VSB and log(L). A
lookup by VGS interpolates between the same nodes at one VGS. The drain
current, the transconductances, gds and the noise densities are interpolated
geometrically, both along VGS and between nodes, wherever all the values
involved are positive, and the capacitances linearly. Every lookup outside
the table raises an error naming the device, the process and temperature, and
the point. The sweeps run at ngspice's default gmin of 1e-12 S, as the
benches do.

After the sweeps, ``bladesizer gmid`` compares every table with direct ngspice
operating points halfway between each two VDS nodes, with L at its shortest,
middle and longest node, VSB at its lowest and middle node, every finger
width and 0.1, 1, 10 and 100 nA/um. It fails when the drain current,
transconductance, body transconductance, output conductance, either noise
density, or the gate or drain capacitance of the solver lies more than 10 %
from ngspice at any of these points. In ``make gmid`` of this release the
worst figures over the ten tables were 6.4 % on gds and 9.4 % on the drain
capacitance (both sg13_lv_nmos at ff and -40 C, L 16 um, VDS 0.094 and
0.119 V), and 2.4 % or less on the other figures.

``bladesizer gmid`` compares the tables between their VDS nodes only. The unit
tests compare the small fast-corner tables of ``tests/cases/gmid`` between
their L, VSB and VDS nodes within 10 % on the drain current,
transconductance and output conductance. A scratch comparison during this
change, not kept, found the drain capacitance of long devices in strong
inversion (300 nA/um) near the edge of saturation up to about 21 % off
halfway between two L nodes. The solver never looks up a length between
nodes, because every length of its design table is a node.

Sizing
------

The solver chooses whole numbers for every group of the OTA within the
``[pga_ota.sizing]`` tables of ``blocks/pga/design.toml``.

.. list-table::
   :header-rows: 1

   * - variable
     - range
   * - CMFB tail fingers
     - 3 to 9, in steps of its 3 slots
   * - mirror ratio of the loads to the CMFB diodes
     - 1 to 4, the tail having twice the ratio times the CMFB tail's fingers
   * - output sink fingers
     - 3 to 12, in steps of 3
   * - input pair L and fingers a unit
     - 1 to 8 um, 1 to 8 fingers of 4 um, 4 units
   * - load L and diode fingers
     - 4 to 16 um, 1 to 3 fingers of 0.5 um
   * - second stage L and fingers
     - 1 to 8 um, 1 to 8 fingers of 4 um
   * - CMFB pair L and fingers
     - 4 to 16 um, 1 to 4 fingers of 0.3 um
   * - Miller capacitor side
     - 33 to 60 um in 0.5 um steps
   * - nulling segments
     - 2 to 120 rppd segments of 0.5/60 um

The currents follow the device tables, not the mirror ratios alone. The
reference diode sits at a VDS of about 0.19 V, and every mirror carries what
the reference's VGS gives at its own drain voltage, which raises the output
sinks by about 14 % (68.3 to 68.8 nA in the model of this release). The tail is solved together with the input pair, whose
source sets the tail's drain. The loads carry half the tail, and the CMFB
diode, at the loads' gate voltage but its own drain voltage, asks for a
little more than its nominal share of each sense pair. Each sense pair then
settles with its output-side device above its vcm-side device, and the output
common mode sits above vcm by the difference of their gate-source voltages.

The small-signal model is the two-stage Miller OTA with its nulling resistor,
solved by nodal analysis over frequency, with the capacitances of the tables
at the first-stage outputs and at the outputs. The nulling resistor is a
uniform RC line between the first-stage output and the Miller capacitor, with
its capacitance to the substrate spread along it. The MIM capacitance and the
resistance and capacitance of one nulling segment come from one ngspice run a
corner. At each of the five codes
the loop runs through the feedback network of the loop bench: C_F with the
switched resistor's mean value for a 200 Hz lower corner, the virtual ground
with the pair's gates and C_I, and beyond C_I the parked units and R_I. The
network sets both the feedback factor and the load on the outputs at every
frequency. At the 12 dB and 6 dB codes nothing is parked, R_I alone ends C_I
above the upper corner, and the outputs carry little more than their 1 pF,
so these codes cross unity highest. The common-mode loop is the same OTA
driven by the sense pairs through the mirror, with the pole of the CMFB
diode. The input noise integrates the pair's and the loads' PSP noise
densities over the noise row's band. The PMOS's gds is never taken below the
NMOS's at the same length and current density, so the predicted open-loop
gain is about 13 dB below the simulated one.

Each corner's model must hold the rows below. The crossings of
``signoff/crossings.toml`` hold the phase margin, common-mode, gain, slew and
headroom rows, and leave the supply and noise rows to the corners. The phase margins read the lowest margin over
the falling unity crossings, as the loop bench does.

.. list-table::
   :header-rows: 1

   * - row
     - model figure
     - limit
   * - supply_current
     - supply current with both 20 nA loads
     - the row's 450 nA less 2 nA for the PGA's switch drivers and decoder, less 10 %
   * - noise
     - the OTA's input noise times the noise gain (C_I + C_F + C_in) / C_I at 12 dB, with 15 and 8 uVrms of R_I and the switched resistor
     - the row's 30 uVrms less 10 %
   * - f_high
     - loop gain at the row's 5 kHz at 12 dB, R_I and C_I in full
     - at least 4
   * - phase_margin, phase_margin_codes
     - differential phase margin at the -12 dB code and at every code
     - the rows' 50 deg and 10 deg
   * - cm_overshoot
     - common-mode phase margin at every code
     - 48.1 deg (a two-pole loop that overshoots by the row's 20 %) and 12 deg
   * - design table
     - open-loop gain
     - at least 50 dB, which keeps the dominant pole below the pass band
   * - design table
     - output sink current over the largest load and the Miller capacitor
     - twice the steepest slope of a 100 mV swing at 5 kHz
   * - design table
     - VDS above 2 I_D / g_m in every branch, the outputs swinging 100 mV
     - at least 50 mV

The common-mode loop has more poles than the two of the overshoot formula, so
the row carries a margin taken from simulation. The previous release's OTA
(pair 4/1 um with 3 fingers a unit, loads 0.5/11.3 um with 4 fingers, Miller
capacitors 34 um square) was simulated after extraction at the three corners
and the three crossings (``signoff sim signoff/pga.toml ota_cmstep`` with
``--at temp=-40,27,85``, and with ``--corner fast --at temp=85 --at
vdd=1.08``). Its worst overshoot over the codes at each point gives the
margin of a two-pole loop with that overshoot, which is set beside the
model's common-mode margin from the corrected tables.

.. list-table::
   :header-rows: 1

   * - point
     - model (deg)
     - overshoot (%)
     - two-pole margin (deg)
     - difference (deg)
   * - tt
     - 76.3
     - 1.64
     - 69.6
     - 6.7
   * - slow
     - 79.2
     - 1.89
     - 69.2
     - 10.0
   * - fast
     - 72.4
     - 1.30
     - 70.3
     - 2.1
   * - ss, 1.08 V, -40 C
     - 84.7
     - 0.20
     - 73.3
     - 11.4
   * - ff, 1.08 V, 85 C
     - 61.2
     - 11.75
     - 56.6
     - 4.5
   * - ff, 1.32 V, 85 C
     - 59.6
     - 11.80
     - 56.6
     - 3.0

The margin of 12 deg covers the largest difference. Near the row's 20 % only
the two hot, fast points say much, and there the model is 3 to 4.5 deg
optimistic. Below 2 % of overshoot the two-pole margin moves by several
degrees for a tenth of a percent, so the larger differences of the other
points are kept as a cautious bound rather than a measurement. With the
first tables the model gave the same OTA 64.1 deg at ff, 1.32 V and 85 C, and
the margin was 14 deg.

The search is scipy's differential evolution over the whole numbers, with the
seed, the count of iterations and the population of ``[pga_ota.sizing.search]``.
Its cost is the nominal supply current in reference fingers, with the gate and
capacitor area as a tie-break, and any missed row puts a choice above every
feasible one. A choice whose fingers the layout's slots cannot share evenly is
refused. When the best choice still misses a row, the command names every row,
its corner and the shortfall, and writes nothing.

Predicted and simulated
-----------------------

``bladesizer characterise pga_ota`` simulates the schematic netlist at the
three corners and the three crossings and compares it with the predictions in
sizing.json. It fails when a figure or a branch current lies outside its
tolerance in ``[pga_ota.characterise]`` of design.toml (design review T2):

.. list-table::
   :header-rows: 1

   * - figure
     - simulated against predicted
   * - supply current, input noise
     - ratio 0.95 to 1.05
   * - UGF at -12 dB
     - ratio 0.9 to 1.1
   * - phase margin at -12 dB, least over the codes
     - -3 to +10 deg
   * - output common mode, at each code
     - -1 to +1 mV
   * - open-loop gain
     - at least +0 dB, the safe side only
   * - branch currents
     - ratio 0.9 to 1.1

The phase margin may be at most 3 deg optimistic, less than a third of the
solver's 10 deg margin, and at most as pessimistic as that margin. The model
never takes the PMOS's gds below the NMOS's, so its open-loop gain is low on
purpose and only a higher prediction than simulation fails. A loop that is
unstable or has no unity crossing at any code fails, and a run whose operating
point failed or moved at any code stops the command (T3). The figures of the
loop bench are printed once a code, every value is read, and the report names
the code of each worst figure.

In ``make characterise`` of this release every figure and branch current lies
inside its tolerance: 174 comparisons. The worst of each is the supply current
x 0.997 at ff, 1.08 V and 85 C, the UGF x 1.051 at ss, 1.08 V and -40 C, the
phase margin at -12 dB +0.37 deg and the least over the codes +0.14 deg
(code 3), both at ff, 1.08 V and 85 C, the noise x 1.008 at ff, 1.08 V and
85 C, the output common mode +0.29 mV at ff, 1.32 V and 85 C (code 0), the
open-loop gain +12.5 dB at ff, 1.32 V and 85 C, and the branch currents
x 0.994 (xm8 at ff, 1.32 V and 85 C). The figures compare as below (the
predicted figure first; the least margin and the output common mode at their
worst code).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
     - ss, 1.08 V, -40 C
     - ff, 1.08 V, 85 C
     - ff, 1.32 V, 85 C
   * - supply current (nA)
     - 383.7 / 383.4
     - 383.7 / 383.6
     - 383.7 / 382.9
     - 368.3 / 368.3
     - 405.5 / 404.2
     - 405.8 / 404.5
   * - open-loop gain (dB)
     - 58.3 / 71.9
     - 53.4 / 67.5
     - 64.1 / 77.0
     - 59.2 / 72.8
     - 54.6 / 68.2
     - 58.5 / 71.0
   * - UGF at -12 dB (kHz)
     - 185.0 / 192.1
     - 138.2 / 144.0
     - 275.4 / 287.0
     - 301.8 / 317.2
     - 129.6 / 133.3
     - 134.1 / 138.0
   * - phase margin at -12 dB (deg)
     - 80.9 / 82.0
     - 85.0 / 85.5
     - 74.8 / 76.6
     - 72.7 / 74.7
     - 78.0 / 78.4
     - 77.3 / 78.0
   * - least phase margin over the codes (deg)
     - 80.9 / 82.0
     - 85.0 / 85.5
     - 71.1 / 72.8
     - 64.8 / 66.2
     - 77.3 / 77.5
     - 76.6 / 77.0
   * - input noise, 300 Hz to 6.8 kHz (uVrms)
     - 13.90 / 13.99
     - 16.63 / 16.75
     - 10.80 / 10.85
     - 11.45 / 11.52
     - 15.84 / 15.98
     - 15.68 / 15.77
   * - output common mode (mV)
     - 2.06 / 2.20
     - 3.04 / 3.25
     - 1.15 / 1.24
     - 1.88 / 2.00
     - 2.24 / 2.48
     - 2.28 / 2.57

The model's phase margins lie 0.1 to 2.1 deg below the simulated ones, and
its unity-gain frequency 2.9 to 5.1 % below. The nulling string carries
319 fF to the substrate (55 segments of 5.8 fF, which the kit's model lumps
at the ends of each segment). Without it the model puts the least margin over
the codes of the same sizes 3.3 to 7.4 deg higher, past the 3 deg that
characterise allows. Before the loop bench read the
return ratio with the probe of Middlebrook's two injections (design review
T4), the single voltage injection put the simulated margins 1.7 to 5.2 deg
above the model and the UGF 2 to 9 % above it: part of what was taken for the
model's pessimism was the bench's error. With the first tables the model's
output common mode at the hot crossing was 8.5 mV against 4.2 mV simulated
(finding T1), and here it is 0.3 mV below.

The solver's own figures beyond these, at the three corners and the three
crossings in the order of the table: common-mode margin 74.7, 79.5, 68.2,
73.2, 67.7 and 66.5 deg, least headroom 172, 144, 191, 220, 54 and 53 mV, and
at the corners PGA input noise 24.4, 26.9 and 21.8 uVrms and loop gain at
5 kHz 8.0, 5.9 and 11.7. The hot crossings bind the headroom, and ss at
1.08 V and -40 C the least phase margin over the codes (64.8 deg against the
rows' 60 deg), while the hot crossing at 1.32 V is the worst point for the
common-mode margin, so both hot crossings stay beside the one at 1.08 V,
which the specification's ranges name as the worst hot case.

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

The sense devices are therefore narrow, 0.3/4 um with 2 fingers, where 15 nA
is moderate inversion. The device tables give a gm/ID of 29.0 /V for a sense
device against 32.6 /V for an input device at the typical corner, so
2 g_m5 / g_m1 is about 0.45 and the common-mode crossover sits below the
differential one.

The price is a larger common-mode offset. The loop settles where the sense
pairs deliver exactly what the load mirror asks, so a current error in the
mirror or the tails shows at the outputs divided by g_m5. The drain of a load
sits one second-stage gate-source voltage below vdd, and that of its diode a
diode voltage below, so the diode carries about 33.3 nA instead of 30 nA at
the typical corner, and the output-side sense devices about 16.6 nA against
15.6 nA for the vcm side. The solver's model, which follows these drain
voltages through the tables, puts the outputs 2.1, 3.0 and 1.2 mV above vcm
at the three corners, and the schematic gives 2.2, 3.3 and 1.2 mV.

The second pole of the common-mode loop sits on the diode's gate, g_m7 over the
gate capacitance of the diode and both loads, 286 to 352 kHz in the model for
the diode's 30 nA and the mirror ratio of 2. Each output carries the gate of
one sense device, 2.4 um2, and no DC current.

Sizes
-----

The solver keeps the currents of the hand sizing before it: a tail of
120 nA, output sinks of 60 nA, which the slew row asks for, and CMFB tails of
30 nA. It trades the input pair's and the second stage's area and the Miller
capacitor down to the noise, phase margin, loop gain and common-mode rows. The
first tables overstated the loads' gds at the hot crossing, and the solver
had doubled the loads and diodes there. With the corrected tables it keeps two
load fingers and one diode finger a side, the pair and the second stage at
2 um, and the sense devices at 4 um.

The nulling resistors are rppd, whose spread of 10 % at the passive corners
and +170 ppm/K keep R_z - 1/g_m2, and with it the nulling zero, near the
crossover at every corner and crossing. rhigh moves by -25 % at bcs and by
-2300 ppm/K, while 1/g_m2 rises with temperature, and with bcs passives at
85 C it took the zero to about 2.3 times its typical frequency. rppd carries
about six times rhigh's capacitance per ohm, which the model's line takes in.
The Miller capacitor's side starts at 33 um, because the model leaves out the
wiring of the feedback network, which costs the loop about 11 deg with bcs
passives at 85 C after extraction (``doc/pga.rst``), and a smaller capacitor would spend the
room that the model does not see.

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
     - 4/2
     - 4 units of 2 a side
   * - loads, CMFB diodes
     - pmos
     - 0.5/11.3
     - 2 + 2, 1 + 1
   * - second stage
     - pmos
     - 4/2
     - 1 a side
   * - CMFB pairs
     - nmos
     - 0.3/4
     - 2 a device, 4 devices
   * - Miller capacitors
     - cap_cmim
     - 33 x 33
     - 2
   * - nulling resistors
     - rppd
     - 0.5/60
     - 55 in series a side

Layout
------

The cell is 338.3 um wide and 77.9 um high (26,369 um2). The two halves are
mirror images about the vertical axis. The input pair is a common-centroid
array, ABBA over two rows with a dummy finger at each end of every row, inside
a closed ptap ring tied to vss. The CMFB pairs share one ptap ring below it,
two rows in which each pair is common-centroid in itself and the outn pair
mirrors the outp pair. The sinks form seven rows of three columns with the
tail and reference in the middle column. The loads, diodes and second stage
share one n-well inside a closed ntap ring tied to vdd. The ptap rings of the
sinks, the CMFB pairs and the input pair are joined in Metal1. The nulling
strings lie beside the input stage, reaching 11.7 um below the sinks, and
the Miller capacitors outside them, each with its top-plate landing level
with the end of its string.

The generator takes every size from sizing.json. Each column of a block gets
one Metal3 lane for every net that leaves it, placed within the reach of the
net's gate strap or drain rail, and the right half's lanes mirror the left's.
A unit test draws the sizes at the ends of the solver's ranges (one and eight
fingers in the pair and the second stage, Miller capacitors of 33 and 60 um,
2 and 120 segments) and holds them to the own checks. DRC and LVS of those
sizes ran once in scratch copies and are not part of CI.

Own checks
----------

``bladesizer check pga_ota`` holds the netlist to its own mirror image under
the net pairs of the two halves (inp and inn, outp and outn, n1p and n1n, zp
and zn, the inner nets of the nulling strings, ctailp and ctailn). It also
holds five common-centroid groups to 0.1 um between their members' centroids:
the input pair, each CMFB pair, the first-stage loads, and the tail with the
reference. The dummy check holds both rows of the input pair and of the CMFB
pairs to a dummy at each end (design review T5): a transistor of the row's
type, channel length and finger width, read from the drawn gate poly over
activ, with its gate, drain and source on vss. It reads the nets that the
generator wires each unit to, not an extraction of the drawn wires. In
``make check`` of this release every one of the 136 devices has a mirror
partner, the centroids of every group coincide, and the eight ends of the four
rows hold matching dummies.

The guard-ring check reads the drawing back as GDS, because extraction cannot
see a missing ring. It finds the transistors whose gates are on inp or inn by
connectivity from the cell's labels and holds each inside a hole of a closed
ptap ring whose net is vss. All eight units of the input pair pass, inside the
pair block's ring, which reaches vss through the Metal1 straps to the sinks'
ring. The first-stage loads also sit in an ntap ring on vdd, but their gate
nets (cmfb, cmo) carry no label, so the check cannot name them yet. The
planted ``tests/faults/no_guard_ring.patch`` takes the pair's ring out of the
generator, and the check then reports all eight units; signoff's faults check
runs it as the [[fault]] no_guard_ring, and ``tests/faults/open_cmfb.patch``,
which leaves out the cmfb trunk between the sense pairs and the loads, fails
lvs as the [[fault]] open_cmfb.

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

The noise bench ``ota_noise.sp`` runs the OTA open loop as the ota bench does
and integrates its input-referred differential noise from 300 Hz to 6.8 kHz
on a linear sweep, whose last point is exactly 6.8 kHz. Only the
characterisation runs it, because no row of the OTA's own holds its noise.

Figures
-------

The OTA's own rows, after extraction at the three corners of the PGA's
specification, from CI's ``signoff run signoff/pga.toml`` of commit 4ca67f3. Where a
bench prints a figure for every gain code, the worst code is given. The
common-mode rows are binding rows of the project and run at -40, 27 and 85 C at
every corner, of which the worst temperature is given. The other rows are
stretch rows at the corners' own temperatures.

The loop bench breaks the loop at the input pair's gates with the probe of
``benches/pga/loop_probe.inc``: two series voltage sources and two current
injections, driven differentially in two AC runs, from which Middlebrook's
formula gives the return ratio whatever the impedances on either side of the
break (design review T4). The single voltage injection before it read the
gates' current back through the network: with the pair at L 8 um and 8
fingers a unit the design review found a loop gain of about 1.34 up to
1 MHz, and a run of the old bench on that copy made here printed -180 deg at
codes 0 and 1 at tt, slow and fast, while the probe reads 106.8 and 100.5 deg
there at tt (tests/test_benches.py holds that copy above 60 deg at every code, and a
two-pole stand-in with 10 and 30 pF on its gates to the hand calculation
within 0.5 deg). The PGA's loop bench is to include the same probe. The
phase margins are read at the falling unity crossings of the loop gain,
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
     - 383.4
     - 383.7
     - 382.9
   * - ota_dc_gain (dB)
     - at least 60
     - 71.9
     - 67.5
     - 77.1
   * - ota_ugf (kHz), -12 dB network
     - at least 50
     - 186.7
     - 140.5
     - 276.7
   * - ota_phase_margin (deg), -12 dB network
     - at least 60
     - 79.4
     - 83.2
     - 73.7
   * - ota_phase_margin_codes (deg), every code
     - at least 60
     - 79.4
     - 83.2
     - 70.5
   * - ota_output_cm (mV), every code, -40 to 85 C
     - within 20
     - 2.8
     - 3.3
     - 2.5
   * - ota_output_cm_mismatch (mV), 40 samples
     - within 20
     - -3.5 to 8.8
     -
     -
   * - ota_cm_overshoot (%), every code, -40 to 85 C
     - at most 20
     - 2.1
     - 1.6
     - 2.6
   * - ota_gain_step (ms), with the hold
     - at most 5
     - 0.22
     - 0.21
     - 0.22

Crossings
---------

``signoff sim signoff/pga.toml ota ota_loop ota_cmstep ota_gain_step --at
temp=-40,27,85`` on the extracted netlist gives the figures below at each
corner and temperature, the worst code each. The last line is the same
command with ``--corner fast --at temp=85 --at vdd=1.08``, both run on the
netlist of commit 854b4a4, whose OTA and OTA benches commit 59cfaf3 keeps.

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
     - 376.0
     - 75.0
     - 292.6
     - 72.9
     - 66.8
     - 1.6
     - 0.8
     - 0.21
   * - tt, 27 C
     - 383.4
     - 71.9
     - 186.7
     - 79.4
     - 79.4
     - 2.2
     - 1.4
     - 0.22
   * - tt, 85 C
     - 390.5
     - 69.6
     - 135.4
     - 80.3
     - 80.3
     - 2.8
     - 2.1
     - 0.21
   * - ss 1.08 V, -40 C
     - 368.3
     - 72.8
     - 303.8
     - 71.5
     - 64.1
     - 2.0
     - 0.5
     - 0.22
   * - ss 1.08 V, 27 C
     - 376.6
     - 69.7
     - 196.1
     - 80.2
     - 80.2
     - 2.7
     - 1.0
     - 0.21
   * - ss 1.08 V, 85 C
     - 383.7
     - 67.5
     - 140.5
     - 83.2
     - 83.2
     - 3.3
     - 1.6
     - 0.21
   * - ff 1.32 V, -40 C
     - 382.9
     - 77.1
     - 276.7
     - 73.7
     - 70.5
     - 1.2
     - 2.5
     - 0.22
   * - ff 1.32 V, 27 C
     - 389.5
     - 73.9
     - 176.5
     - 77.1
     - 77.1
     - 1.8
     - 1.8
     - 0.21
   * - ff 1.32 V, 85 C
     - 404.5
     - 71.0
     - 134.8
     - 76.0
     - 75.3
     - 2.5
     - 2.6
     - 0.21
   * - ff 1.08 V, 85 C
     - 404.2
     - 68.2
     - 130.4
     - 76.5
     - 75.8
     - 2.5
     - 2.5
     - 0.21

Over 40 mismatch samples at tt the output common mode lies between -3.9 and
8.3 mV at -40 C, -3.5 and 8.8 mV at 27 C and -3.0 and 9.6 mV at 85 C, with a
standard deviation near 3.0 mV, and between -3.0 and 9.5 mV at ff, 1.08 V and
85 C. Hot and fast silicon is the weak crossing for the current. It draws
404.5 nA at 1.32 V and 404.2 nA at 1.08 V, past the 400 nA of the stretch
row, which the solver holds at the corners only. The solver holds the loops
at the three crossings against the specification's 50 deg and its margin of
10 deg. After extraction the lowest phase margin over the codes is 64.1 deg
at ss, 1.08 V and -40 C, against 64.8 deg in the model and 66.2 deg on the
schematic, and 75.3 deg at ff, 1.32 V and 85 C. Over 40 mismatch samples at
tt and -40 C the lowest margin over the codes reads 61.3 deg, where the
nominal reads 66.8 deg; the probe's formula is exact for a symmetric loop,
and a mismatched one couples the common mode into its differential reading,
so that figure is an estimate. The supply current stays on the crossings
study of ``signoff/pending``.
