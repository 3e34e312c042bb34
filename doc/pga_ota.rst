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

The cell is sized by hand in ``blocks/pga/design.toml`` until the sizing solver
exists. ``bladesizer netlist pga_ota`` renders ``blocks/pga/pga_ota.spice`` and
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
     - sensed output common mode, behind pseudo-resistors near 10 GOhm, so it
       may be loaded by gates only
   * - ibias
     - input
     - 10 nA reference current flowing into the pin

Hand calculation
----------------

The currents follow the PGA's budget. Every NMOS current source is a whole
number of 0.5/16 um fingers of 10 nA each: the tail has 12 (120 nA), each
output sink 6 (60 nA, which with the squarer's 20 nA load makes 80 nA in each
second-stage device) and the CMFB tail 4 (40 nA). With the reference and both
loads this is 330 nA.

Each input device carries 60 nA in 64/4 um, below 1 nA per square, which is
deep weak inversion. There gm/ID is close to 1/(n U_T), about 31 /V at 27 C,
so gm1 is near 1.9 uS. The 256 um2 of gate a device keep the pair's flicker
noise within the PGA's noise budget.

The loads are 0.5/16 um PMOS fingers at 20 nA each, where gm/ID is about 14.
The loads have 3 fingers and the CMFB diode 1, so the CMFB mirror has a ratio
of 3. The second-stage device carries 80 nA in 12/4 um, about 27 nA per
square, where gm/ID is near 25 and gm2 near 2 uS. Its source-gate voltage of
about 0.3 V sets the first-stage outputs and leaves the loads about 0.3 V of
source-drain voltage against a saturation voltage near 0.14 V.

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

The CMFB pair is one 1/8 um finger a side. The long channel lowers the pair's
transconductance, which keeps the common-mode loop's crossover below the pole
that the load gates put on the CMFB diode. The sense capacitors of 0.2 pF are
large against the 8 um2 gate on cms, so cms follows the output common mode at
every frequency that the loop uses. The pseudo-resistors only set the DC level, and
their shortest channel keeps them low enough at ff and -40 C that the CMFB
pair's gate leakage lifts the outputs by a few millivolts only.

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
     - 1, 12, 6 + 6, 4
   * - input pair
     - nmos
     - 4/4
     - 4 units of 4 a side
   * - loads, CMFB diodes
     - pmos
     - 0.5/16
     - 3 + 3, 1 + 1
   * - second stage
     - pmos
     - 4/4
     - 3 a side
   * - CMFB pair
     - nmos
     - 1/8
     - 1 a side
   * - pseudo-resistors
     - pmos
     - 2/0.13
     - 4
   * - Miller capacitors
     - cap_cmim
     - 36.5 x 36.5
     - 2
   * - sense capacitors
     - cap_cmim
     - 11.5 x 11.5
     - 2
   * - nulling resistors
     - rhigh
     - 0.5/42
     - 8 in series a side
