Design review
=============

The plan was reviewed before any design work. The findings below are the
review's, in short form, with the fix that the design carries and the test or
run that covers it. A run that belongs to a part not built yet names that part,
and its item stays on ``signoff/pending`` until the part exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - An rppd switched feedback string dumps the charge on its substrate
       capacitance into the virtual ground at every closure, so its effective
       value saturates near 70 MOhm and the lower corner lands near 600 Hz.
     - serious
     - R_F in rhigh with the transmission gate in the middle of the string.
       The solver models the dumped charge, fitted from swres runs of two
       strings 4 segments either side of the count it needs, and places the
       lower corner near 200 Hz (22 segments of 0.5/50 um, 196.1 MOhm and
       202.9 Hz with 4 pF at tt).
     - ``bladesizer characterise pga_swres`` in CI holds the swres bench on the
       schematic to the solver within 5 % at every corner and crossing (worst
       x 0.991 at ss, 1.08 V and -40 C), and the stretch row swres_reff prints
       it after extraction. tests/test_corners.py: the corner formula with the
       charge term. tests/test_network.py: the string at tt against a hand
       calculation of R_F x period / closed with the charge of half the
       string's capacitance within 6 %, which the formula without the charge
       misses, an ideal switched resistor through the bench, and the charge
       fit on runs given in either order. The tran bench holds the f_low row
       after extraction at every corner in signoff's run. The noise bench
       reads the string's R_eff in the PGA from a clocked step: 197.2 MOhm on
       the schematic at tt against the swres bench's 195.9, and after
       extraction 5 to 7 % below the swres cell's own (doc/pga.rst).
   * - R2
     - Parked capacitor units stay on circuit nodes: parked C_I units pull the
       -12 dB upper corner to about 2.4 kHz, and parked C_F units load the
       output.
     - serious
     - R_I fixed with the whole C_I bank always on its node, an unselected
       C_I unit's inner plate on vcm. A string for every 4 pF of C_F, so the
       8 pF element has two, and an unselected C_F element is disconnected at
       both plates, which are tied to vcm. The decoder selects C_I elements of
       4, 4 and 8 pF and C_F elements of 4, 4 and 8 pF for 16/4, 16/8, 8/8,
       8/16 and 4/16 pF.
     - tests/test_network.py: the array's netlist holds the banks of both
       sides, the decoder's selections give 12 to -12 dB in steps of 6 dB, and
       its transistors give that truth table at the three corners. The tran
       and gains benches hold the five gain rows after extraction at every
       corner in signoff's run, and print f_low and f_high at every code.
   * - R3
     - The phase-margin row covered only the -12 dB code.
     - serious
     - The row phase_margin_codes holds the lowest margin over all codes and
       both switch states.
     - The loop bench holds phase_margin and phase_margin_codes on the
       extracted PGA at every corner in signoff's run, both switch states at
       every code (lowest 71.2 deg, at -6 dB with the strings closed, in the
       run of doc/pga.rst), and 50.37 deg at the crossing at ff, 85 C and
       1.32 V, run once outside CI. tests/test_loop.py: the worst run moved
       between codes and states.
   * - R4
     - Gains read at 1 kHz sit close to the band edges and lose up to 0.44 dB.
     - moderate
     - Gains are read at the centre of the pass band from a multi-tone run, and
       the solver's gain model carries the band-edge loss.
     - tests/test_tones.py: the post script of the tran bench on a synthetic
       two-pole response, tones just either side of the -3 dB points, two
       peaks in either order, two codes in either order and garbled files.
       The tran and gains benches read the gains at the band's centre after
       extraction in signoff's run; benches/pga/tran_ac.py compared the tran
       bench once with an .ac of the schematic (doc/pga.rst).
   * - R5
     - The start-up row passed a PGA resting with both outputs at 0 V, and the
       virtual grounds recover with a 3.2 ms time constant that the outputs do
       not show.
     - serious
     - The start-up figure also holds the virtual grounds to 20 mV of vcm. phi
       is held closed for 0.5 ms after reset, and the OTA and CMFB must leave
       the all-zero state on their own.
     - The startup row at every corner in signoff's run and at ss -40 C
       (doc/pga.rst), and the planted fault no_powerup_hold, which takes the
       hold out of the startup bench and fails spec:startup in signoff's
       faults check. tests/test_startup.py: each of the four terms just
       either side of 20 mV.
   * - R6
     - The squarer's quiescent current follows the PGA's common-mode error
       and flows into the integrator.
     - serious
     - The squarer averages outp and outn in a buffer of its own, its replica
       follows that average, and twice the replica current is subtracted
       before the integrator. The PGA's first plan brought out a sensed common
       mode (cms) for the replica, which the two-pair sense of F3 no longer
       has.
     - The squarer's rows quiescent and zero_input_current, with the squarer.
   * - R7
     - The register file's read-while-write could not return the old word,
       the first read was undefined and the decision word had no writer.
     - serious
     - One clock with two phases for both ports, reads in the first and writes
       in the second, and a reserved write cycle for the decision word.
     - The pattern rows, with the register file.
   * - R8
     - The comparator's input range stopped at 0.8 V, below the integrator's
       ceiling.
     - moderate
     - The decisions row covers 0.3 V, 0.8 V and vdd - 0.15 V.
     - The comparator's decisions row, with the comparator.
   * - R9
     - The device tables missed the input pair's operating points, a lookup by
       gm/ID turns small errors into large widths, and the lv devices do not
       scale with finger width.
     - moderate
     - VGS from -0.4 V and VSB to 0.8 V in the tables, weak-inversion lookups
       by current density, one finger width in every matched or mirrored
       group, and lookups that raise outside the table.
     - tests/test_gmid.py: the review's case (ss, 85 C, L 5 um, 1.5 nA/um,
       VSB 0.5 V) against a direct ngspice operating point within 2 %, and a
       lookup just past every edge of the table. ``bladesizer characterise
       pga_ota`` in CI, which fails on a branch current more than 10 % from
       the solver's prediction. One finger width a group in the
       ``[pga_ota.sizing.groups]`` tables of blocks/pga/design.toml.

Second review
-------------

A second reading of the plan and the specification raised six cases. Each was
checked with the shortest run that could show it, on the OTA where the OTA is
involved. Figures after extraction come from ``signoff run
signoff/pga.toml`` of this release, whose OTA benches print them at every
corner.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - case
     - failing case
     - finding and rule
     - status
   * - 1
     - The squarer's replica draws 20 nA from cms, which is a sense node
       behind pseudo-resistors.
     - Held for the first OTA, where 1 pA drawn from cms moved the output
       common mode by up to 0.86 mV and 20 nA would have driven both outputs
       to a rail. The two-pair sense that replaced the pseudo-resistors (F3)
       has no node that carries the output common mode, so cms and its
       stretch row ota_cms_load are gone. The squarer must average outp and
       outn in a buffer of its own and take the PGA itself as the source of
       its benches.
     - Not built yet. Listed under the squarer's quiescent and
       zero_input_current rows.
   * - 2
     - Leakage of 1 pA on C_NL settles the noise-level tracker 320 mV off at
       the smallest beta, and a few transistor-level frames cannot show it.
     - Holds by the arithmetic of the case. C_NL's total leakage must be
       budgeted from the smallest beta (about 16 fA for 5 mV), its off switches
       guarded by a buffered copy of its voltage, and the droop per frame
       measured at ff and 85 C.
     - Not built yet. Listed as tile:spec:nl_droop.
   * - 3
     - A gain code written after the power-up hold joins parked C_I units to
       the virtual grounds, which fall to about 0.24 V and take about 10 ms to
       recover through the clocked resistor.
     - Holds. With ideal switches around the OTA, the step from code 4 to
       code 0 settles 10.2 to 11.4 ms after the step without a hold and 0.20
       to 0.21 ms with phi held for 0.5 ms (ota_gain_step, after extraction,
       every corner at -40, 27 and 85 C). The
       sequencer must
       hold phi closed for 0.5 ms after every gain-code change as well as after
       reset, and the PGA's startup bench must include that step.
     - The startup bench's second run steps the PGA from code 4 to code 0
       with the hold; with the plates parked at vcm it never leaves the
       20 mV limits after extraction at any corner. The stretch row
       ota_gain_step holds the OTA with ideal switches and plates parked on
       vss.
   * - 4
     - The tile of the plan leaves out the PGA, so cms, phi, the gain code and
       clock coupling into the virtual grounds would never be tested together.
     - Holds. The tile must hold the PGA, wired to the squarer, the sequencer
       and the gain register, with the test frames applied at the PGA's inputs
       and its gain and pass band in the decision-rule model.
     - Not built yet. Listed as tile:spec:decisions.
   * - 5
     - The common-mode step is checked at one code, while the parked C_I units
       load the output with up to about 5 pF at -6 dB.
     - Holds. In a scratch run of the first sizing, which was not kept, the
       -6 dB code overshot most and the 12 dB code least. The CMFB pair was
       resized and the CMFB diode given more current, which moves the pole on
       the load gates above the common-mode crossover, the sense capacitors
       were enlarged, and the OTA is compensated for the -6 dB load. With the
       two-pair sense of F3 the worst case is 16.6 % at ff 1.32 V and 85 C
       (ota_cm_overshoot, after extraction).
     - The binding row ota_cm_overshoot holds the OTA at all five codes, and
       the PGA's cmstep bench steps vcm at all five codes on the extracted
       PGA (worst 3.5 % at slow, at -6 dB, in the run of doc/pga.rst).
   * - 6
     - The hot, fast crossing runs the operating point with the switch closed,
       where the off select switches' leakage returns through a few megaohms
       and hides a drop of tens of millivolts at the virtual grounds.
     - Holds in principle. At ff and 85 C the clocked startup bench also
       runs at 12 dB, holding the virtual grounds to 20 mV, and the select
       switches are sized for that leakage (V3).
     - The clocked startup bench at 12 dB ran after extraction at ff, 85 C
       and 1.08 V and at tt and 85 C (doc/pga.rst, crossings): settled in
       0.16 and 0.225 ms, every term within 6.2 and 8.6 mV of its target over
       the last millisecond, the virtual grounds included.

Review of the first OTA
-----------------------

The review of the first OTA rebuilt it from a clean clone and signed it off,
simulated the crossings at ss -40 C and at ff 85 C 1.08 V, and signed off
eight changed copies of its template, layout generator and design file. The
findings below came out of it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - With the second stage's gates swapped the loop has positive feedback,
       yet the OTA bench printed phase margins of 204 to 575 deg, which the
       rows read as met. A loop that never crossed unity left the figure
       unprinted.
     - serious
     - The phase is referred to the lowest frequency of the sweep. A loop
       whose phase there lies outside -90 to 90 deg, a loop without a falling
       unity crossing and a crossing whose margin lies outside -180 to 180 deg
       all print -180. Otherwise the lowest margin over the falling crossings
       is printed. The PGA's loop bench, benches/pga/loop.py, follows the same
       rule.
     - tests/test_benches.py: the two-pole stand-in with its sense reversed,
       stand-ins with margins of about 59 and 61 deg against the numpy model,
       no crossing, and the bench's control block on chosen loop gains (two
       crossings in both orders, 358 and 362 deg of lag, -89 and -91 deg at
       0.1 Hz). tests/test_loop.py: the same cases for the PGA's loop
       bench, with phases of 89.9 and 90.1 deg and margins of 179.95 and
       180.05 deg.
   * - F2
     - Halving one output sink (30 against 60 nA) and placing the input pair
       AABB instead of ABBA both passed every check.
     - moderate
     - ``bladesizer check`` maps the netlist onto itself under the net pairs
       of the two halves that ``[pga_ota.checks]`` names, and fails on a
       device without a mirror partner of the same model and sizes. It also
       fails when the members of a common-centroid group have centroids more
       than ``centroid_um`` apart in the generator's placement. CI runs it on
       every cell that it builds.
     - tests/test_checks.py: the patches tests/faults/halved_sink.patch and
       tests/faults/aabb_pair.patch applied to a copy, a group just past and
       just inside the centroid limit, net pairs that name a missing net, and
       a missing or garbled netlist.
   * - F3
     - At ss and -40 C the pseudo-resistors of the common-mode sense reach
       about a teraohm, the operating point does not converge and the output
       common mode sits 23 to 26 mV above vcm, still moving.
     - serious
     - Two NMOS pairs compare each output with vcm directly, each on a tail
       of its own, and their output-side drains are summed in the CMFB
       diode. No resistor and no capacitor sense the output common mode. The
       common-mode rows run at -40, 27 and 85 C at every corner, and a binding
       row holds the output common mode to 20 mV of vcm. The benches switch
       off ngspice's transient operating point, solve every operating point
       from two starts 10 mV apart and fail every figure when the outputs
       differ by 1 mV or more, and the cmstep bench fails a common mode that
       moves before the step.
     - The rows ota_output_cm (at -40, 27 and 85 C), ota_output_cm_mismatch
       (40 samples) and ota_cm_overshoot (at -40, 27 and 85 C), after
       extraction. tests/test_benches.py: a stand-in whose operating point
       cannot be solved, outputs whose two solutions differ by 0.9 and by
       1.1 mV,
       a common mode that creeps by 0.19 and 0.21 mV before the step, a step
       followed to 90.5 and 89.5 %, and an offset of 7 mV against the printed
       figure. tests/test_netlist.py holds the sense's connections.

Review of the changed plan
--------------------------

One reviewer read the changed plan against the requirements and reran the
leakage of an off minimum NMOS at ff and 85 C.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - A common-mode sense of two differential pairs has no node that carries
       the output common mode, so the squarer's replica loses its reference.
     - serious
     - The squarer averages outp and outn in a buffer of its own.
     - The squarer's zero_input_current row, with the squarer.
   * - V2
     - The leakage budget on C_NL is missed by 10 to 1000 times.
     - serious
     - No thin gate or junction on C_NL sees more than a few tens of
       millivolts.
     - The tile's nl_droop row, with the tile.
   * - V3
     - Off select switches with 0.6 V across leak 367 pA each at ff and
       85 C, and five of them on a virtual ground hold it about 0.26 V below
       the outputs through the strings in clocked use.
     - serious
     - Unselected plates are parked at vcm, so an open select gate on a
       virtual ground sees only the common-mode error. The solver sizes the
       select gates from their leakage with 20 mV across at ff and 85 C,
       6 pA at most each, and from their resistance when closed, at most 10 %
       of R_I at every corner and crossing. It chose 1/0.13 um transmission
       gates, which leak 5.2 pA with 20 mV across and 1.09 nA with 0.6 V
       across at ff, 1.32 V and 85 C on the schematic.
     - The stretch rows switch_leak_20mv and switch_leak_600mv print one
       select gate as drawn after extraction at ff and 85 C at 1.08 and
       1.32 V. tests/test_network.py: the leakage bench against resistors.
       The clocked startup bench at 12 dB and the noise bench ran after
       extraction at ff, 85 C and 1.08 V (virtual grounds within 6.2 mV,
       28.68 uVrms) and at tt and 85 C (8.6 mV, 28.64 uVrms), once outside
       CI (doc/pga.rst, crossings).
   * - V4
     - With the switch open only leakage sets the virtual grounds' level, so
       the loop and noise benches could linearise an amplifier whose pair is
       off.
     - serious
     - The loop and noise benches place a noiseless R_eff resistor from each
       feedback end to the virtual ground that it feeds, print the virtual
       grounds' common mode, and print a failing figure past 20 mV from vcm.
     - The loop and noise benches in signoff's run. The rule caught a second
       operating point of the open state at ff and -40 C (virtual grounds 12
       and 55 mV from vcm), after which the loop bench starts the open state
       from the closed state's solution. tests/test_loop.py and
       tests/test_noise.py: virtual grounds at 19.5 and 20.5 mV of either
       sign.
   * - V5
     - A switched-capacitor common-mode sense clocked from phi gets no edges
       during the holds.
     - moderate
     - The OTA senses its common mode with two differential pairs and no
       clock (finding F3).
     - The OTA's common-mode rows.

Review of the sizing tool
-------------------------

The review of the sizing tool rebuilt the sized OTA from a clean clone and
signed it off, ran the crossing at ff, 85 C and 1.08 V and 40 mismatch samples
of a new seed, signed off thirteen changed copies, and held the tables and the
solver's model against direct ngspice operating points and schematic
simulations of resized copies.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The device tables held VDS at 0.1, 0.3, 0.6 and 0.9 V only, and gds
       falls by decades between the first two. A 0.5 um finger of
       sg13_lv_pmos at ff and -40 C, L 11.3 um, 30 nA/um and 0.2 V read
       14.6 nS/um against 1.85 nS/um from ngspice. At the hot crossing the
       model's loads had 115 nS against 6.8 nS, its output common mode was
       8.5 against 4.2 mV, its open-loop gain 19 dB low, and the common-mode
       margin had been calibrated with that error in it.
     - serious
     - The VDS axis runs from 0.05 to 1.2 V in steps of 12.5 mV up to 0.25 V,
       25 mV up to 0.5 V, 50 mV up to 0.6 V and 100 mV above, and a table
       with a wider step is refused. Currents, transconductances, gds and the
       noise densities are combined geometrically between nodes.
       ``bladesizer gmid`` compares every table with ngspice halfway between
       its VDS nodes and fails past 10 %. The common-mode margin was taken
       again from the corrected model against the previous OTA after
       extraction at the three corners and three crossings (12 deg, was
       14 deg), and the solver sized the OTA afresh.
     - tests/test_gmid.py: the review's point against ngspice (1.85 nS/um,
       the table within 10 %), points of both devices between the L, VSB and
       VDS nodes of the committed fast-corner tables within 10 % on ID, gm
       and gds, a table with one VDS node taken out, steps just past each
       limit, errors just past 10 % of either sign, the worst error in
       either order, and garbled simulator output. ``make gmid`` in CI, which
       fails on any table past 10 % between its VDS nodes.
       ``bladesizer characterise pga_ota`` in CI, which prints the predicted
       figures beside the simulated ones at every corner and crossing.
   * - T2
     - ``bladesizer characterise`` gated branch currents only, while the
       solver's binding rows are loop figures at the crossings. A resized
       copy (Miller 33 um, 8 nulling segments) whose model phase margin at
       ff and 85 C was 60.5 deg simulated at 57.6 deg and passed.
     - serious
     - Every figure the solver holds a row on is gated at the three corners
       and three crossings within a band of ``[pga_ota.characterise]`` in
       design.toml: supply and noise within 5 %, UGF within 10 %, both phase
       margins at most 3 deg optimistic and 10 deg pessimistic, the output
       common mode within 1 mV at each code, branch currents within 10 %, and
       the open-loop gain on its safe side only. The least margin over the
       codes is now one of the solver's figures. A loop that is unstable at
       any code fails. With the corrected tables and the probe of T4 the
       review's copy predicts 54.9 deg at ff, 1.08 V and 85 C and simulates
       0.9 deg below that, inside the band, and the solver refuses it.
     - tests/test_characterise.py: each figure just inside and just past
       both edges of its band, the open side of the gain, branch currents
       just past 10 % either way, the worst branch in either order, garbled
       and missing bands, an unstable code that fails the run. ``make
       characterise`` in CI.
   * - T3
     - The loop bench prints the output common mode and the margin once a
       code, but the reader kept the last value of a name, so a code 0
       whose operating point failed or moved (1000 mV, -180 deg) passed and
       the report showed code 4 only.
     - moderate
     - The ngspice reader keeps every value a run prints, in order, and a
       caller that reads one value of a name printed more than once fails.
       The characterisation checks the count of values against the codes of
       design.toml, fails on a marker at any code and names the code, and
       reports the worst code of each figure.
     - tests/test_spice.py: a name printed three times. tests/test_characterise.py:
       a fake run with the marker at code 0 only, the least margin and the
       worst common mode picked at the same code in either order of the
       codes, four, six or no values where five are due, a figure printed
       twice.
   * - T4
     - The loop bench broke the loop at the gates with one voltage
       injection, which reads the gates' current back through the network.
       With the input pair at L 8 um and 8 fingers, codes 0 and 1 read a
       loop gain of about 1.34 up to 1 MHz and printed -180 deg at tt, slow
       and fast, while a closed-loop AC of the same netlist showed no
       peaking.
     - moderate
     - ``benches/pga/loop_probe.inc``: two series voltage sources and two
       current injections at the break, driven differentially in two AC
       runs, and the return ratio from Middlebrook's formula, at every code.
       The margin rules of F1 stay. The PGA's loop bench is to include the
       same probe. With the probe the model's margins lie within 0.9 deg
       optimistic and 2.9 deg pessimistic of the schematic at every corner
       and crossing, where the old bench put them 1.7 to 5.2 deg below.
     - tests/test_benches.py: a two-pole stand-in with 10 and 30 pF on each
       gate against the hand calculation of its return ratio within 0.5 deg
       at every code (the old bench printed -180 deg at code 0 and at every
       code), the same reversed in sense, which prints -180 deg, the L 8 um,
       8 finger copy above 60 deg at every code at tt, and the synthetic
       loops of F1 through the probe.
   * - T5
     - The layout draws the input pair with dummies, but no gate held them:
       an input pair drawn without its dummies passed every check.
     - moderate
     - ``bladesizer check`` holds every row of the slot plans that
       ``dummy_rows`` in design.toml names (the input pair and the CMFB
       pairs) to a dummy at each end, of the type, channel length and finger
       width of the row's matched devices as drawn, with gate, drain and
       source on vss for NMOS or vdd for PMOS. It reads the same drawing as
       the centroid check and names the group, row and end of a miss.
     - tests/test_checks.py: ``tests/faults/no_pair_dummies.patch``, which
       drops the pair's dummies from the plan and fails the check, a member
       at either end, dummies 10 nm longer or shorter or wider and one of
       the other type, a gate, drain or source on another net, a garbled or
       missing ``dummy_rows`` and design table. ``make check`` in CI.
   * - T6
     - The solver's hot crossing was ff at 85 C and 1.32 V, while the
       specification's ranges put the worst hot case at 1.08 V. The OTA
       passed there after extraction, but the solver never looked.
     - moderate
     - One list of the project's crossings, ``signoff/crossings.toml``, which
       ``bladesizer gmid``, the solver and the characterisation read: ss at
       1.08 V and -40 C, and ff at 85 C at 1.08 V and at 1.32 V. The two
       hot crossings share one table. For this OTA the model and the
       extracted benches both find 1.32 V the worse of the two for the phase
       margins, the common mode and the supply current, and 1.08 V the worse
       for the open-loop gain and the unity-gain frequency, so both stay.
     - tests/test_gmid.py: the tables planned for the corners and crossings,
       one shared by the hot crossings, and a crossings file that is missing,
       garbled or takes a corner's name. tests/test_sizing.py: a missing or
       garbled crossings file stops the solver, and a crossing shares the
       table of its process and temperature. tests/test_characterise.py: a
       sizing without a crossing's prediction, or with one the project lacks,
       is refused.

Review of the signed-off PGA
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - Extracted phase margin at -12 dB with bcs passives at 85 C: 49.4 to
       50.4 deg at ss, ff, sf and fs.
     - serious
     - R_z in rppd, the Miller capacitor at least 33 um, sf and fs among
       the crossings. The solver still leaves out the layout's wiring.
     - The loop bench at every crossing, least 64.55 deg at sf
       (doc/pga.rst).
   * - D1
     - The datasheet named no output load, though every figure holds with
       1 pF and a 20 nA sink on each output.
     - moderate
     - One sentence above the datasheet's table, from design.toml.
     - tests/test_views_datasheet.py
