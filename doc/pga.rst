pga
===

pga is the whole programmable-gain amplifier: pga_ota in the feedback network
of ``doc/pga_network.rst``. Side p takes inp through R_I and its C_I elements
to the virtual ground vgp, the OTA's inp, and feeds back from fbn through its
C_F elements and their switched strings, so outp follows inp in phase at a
gain of C_I / C_F. Side n is the mirror image. ``bladesizer netlist pga``
renders ``blocks/pga/pga.spice`` from the template, and ``bladesizer draw pga``
draws ``build/gds/pga.gds`` from the cells of the OTA and the network.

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
     - differential input, through R_I and C_I
   * - outp, outn
     - output
     - differential output, common mode at vcm
   * - fbp, fbn
     - input
     - the feedback network's output ends, tied to outp and outn at the next
       level
   * - vcm
     - input
     - common-mode target and parking level of unselected plates
   * - ibias
     - input
     - 10 nA reference current into the pin
   * - phi
     - input
     - clock of the switched strings, closed while high
   * - gain0, gain1, gain2
     - input
     - gain code, gain2 the most significant bit, 0 for 12 dB to 4 for -12 dB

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

From ``bladesizer draw pga`` of this release:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - cell
     - 382.1 x 490.6 um, 187,469 um2
   * - routed nets
     - 40
   * - vias
     - 572
   * - wire length (um)
     - Metal1 66, Metal2 2358, Metal3 6622, Metal4 1899
   * - routing time
     - 121 s

``signoff run signoff/pga.toml`` of this release passes drc, lvs (466 devices
and 14 ports match) and pex (9828 fF of wiring) on pga. The stretch row area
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
moving operating point prints 1e6 and 1000. tests/test_benches.py holds it
against a stand-in of known supply current and offset, and a stand-in whose
operating point cannot be solved.

After extraction (``signoff sim signoff/pga.toml op`` of this release, as the
rows of ``signoff run`` take them):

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
     - 384.1
     - 382.8
   * - output_cm (mV), 40 mismatch samples at tt
     - within 20
     - -1.5 to 10.0
     -
     -

The 40 samples of the output common mode have a mean of 3.5 mV and a
standard deviation of 2.5 mV.

``benches/pga/tran.sp`` drives twelve tones of 1 mV a side, from 100 Hz to
20 kHz, all whole multiples of 100 Hz, at 12 dB with phi held closed for
0.5 ms and then closed for 333 ns in every 20 us. After 4 ms of settling it
writes the differential input and output of one 10 ms window on a 1 us step.
``benches/pga/gains.sp`` runs the same stimulus at codes 1 to 4 in turn by
alterparam, each from its own operating point with the hold, and writes one
file a code. Both take the stimulus from ``benches/pga/tones.inc``, whose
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
it gives 11.8228 dB, 195.27 Hz and 7829.7 Hz; ``signoff sim
signoff/pga.toml tran --schematic --corner tt`` of this release reads
11.8206 dB, 196.0 Hz and 7827.4 Hz.

After extraction, from ``signoff sim signoff/pga.toml tran gains`` of this
release with the trapezoidal rule (scratch runs before the change to Gear;
the figures of CI's run are in ``build/signoff/pga/report.json``):

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow
     - fast
   * - gain_12db (dB)
     - 11.5 to 12.5
     - 11.79
     - 11.75
     - 11.78
   * - f_low (Hz)
     - at most 400
     - 196.5
     - 168.2
     - 250.1
   * - f_high (Hz)
     - at least 5000
     - 7355
     - 5935
     - 9249
   * - gain_6db (dB)
     - 5.5 to 6.5
     - 5.79
     - 5.76
     - 
   * - gain_0db (dB)
     - -0.5 to 0.5
     - -0.20
     - -0.24
     - 
   * - gain_m6db (dB)
     - -6.5 to -5.5
     - -6.23
     - -6.26
     - -6.25 (Gear)
   * - gain_m12db (dB)
     - -12.5 to -11.5
     - -12.21
     - -12.24
     - 

At the fast corner the trapezoidal run stopped at -6 dB, and a scratch run of
that code alone with Gear read -6.2499 dB; the other fast codes are read by
CI's run.

Checks and faults
-----------------

``bladesizer check pga`` reads ``build/gds/pga.gds`` and holds the OTA's input
pair inside its closed ptap ring on vss, as it stands in the whole cell.
Three planted faults run in signoff's faults check:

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
       half its area (18.22 um square); the faulted caparray and pga passed
       drc, lvs and pex in a scratch run, and tran_ac.py on its schematic
       reads 17.59 dB at 12 dB
     - spec:gain_12db after extraction

Limits of this layout
---------------------

The strings of the two sides stand apart, p on the left and n on the right,
not interleaved. The routes are single wires of minimum width with single-cut
vias. The select gates' and strings' supplies join each instance at one pin.
tests/test_pga_layout.py holds the floorplan (no two instances overlap, the n
side mirrors the p side) and the ports' landings on the grid; the routed cell
is held by signoff's drc, lvs and pex in CI.
