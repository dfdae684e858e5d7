Design review
=============

The plan was reviewed before design work by working concrete cases through
it at the worst corners, the first whole mixer was reviewed again from its
netlists, benches and sign-off run, and so was the drawn core with its model
and sequencer. The circuit of the plan's Revision 3 (the isolated quad
wells and the VCMLO generator) was then reviewed afresh from the
specification, the revised plan and the circuit alone, by working cases
at the worst corners in simulation. The plan's I/Q pair was reviewed the
same way from the specification, the plan's section on the pair and the
signed-off mixer, without the divider's circuit, with the mixer driven in
simulation by stand-in CMOS drivers (rows R4). Each finding below changed
the plan, the circuit, a bench or a document. The table gives the failing
case, its severity, the fix (or the reason for none) and the test or run
that covers it, with the state of the design today. Figures are from
``signoff run signoff/sukhet.toml`` with every leaf and the top level drawn
and the whole mixer extracted from its layout (the CI run), and the pair's from
``signoff run signoff/sukhet_iq.toml`` with both mixers extracted whole and
the divider as a schematic, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 38

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A series transmission gate conducts at no gate level near 1.0 V at
       ss_cold, so the 900 MHz path runs through off-state capacitance while
       the 1 MHz test tone still passes.
     - serious
     - Each pair has its own MIM coupling capacitor and bias resistor, and
       its series switch is an NMOS on the pin side, where the DC level is
       VSS.
     - The conversion bench prints each switch's overdrive. The lowest is
       0.83 V, at ss_cold. The conversion_gain_every_corner and trimmed_gain
       rows are met at ss_cold and ss_hot.
   * - DR-2
     - The linearity setting at ss_hot and code 7 needs VCMLO above VDD with
       a standard quad, so pair 1 enters triode at every LO crossing.
     - serious
     - LVT quad, a replica that follows EN and CODE, VCMLO divided from
       VCMRF to VDD with the tap set by SEL_LIN, and source degeneration on
       pair 1.
     - The iip3 bench prints pair 1's margin at the RF peak at the trimmed
       code (row pair1_margin_trimmed, lowest 0.165 V at ss_hot) and at
       code 7 (row pair1_margin_code7, lowest 0.131 V at ss_hot), both met
       at every corner and crossing since Revision 3 (RV-8).
   * - DR-3
     - The IF follower and its sink run out of headroom at ss_cold and
       code 7, so the top codes lose gain and the span shrinks.
     - serious
     - LVT follower with L = 0.5 um and a headroom stack that leaves the
       sink its VDSAT plus 0.1 V. The lower RG of RV-1 keeps OUT 0.3 V or
       more below VDD at code 7.
     - The codes bench prints the sink margin at code 7: 0.34 V at ss_cold
       and 0.32 V at ss_hot. trim_span and trim_step are met at every
       corner.
   * - DR-4
     - IIP3 has no margin at the cold corners, where the trim picks a low code
       and cold mobility lowers the overdrive.
     - serious
     - Pair 1 carries res_high_po degeneration, and IIP3 is budgeted at
       ss_cold at the lowest code that the trim picks, quad included.
     - The iip3 row at every corner: lowest 4.31 dBm, at ss_cold and code 2.
       The crossings are in doc/crossings.rst.
   * - DR-5
     - Gate-switched tail legs drop the mirror line for tens of microseconds
       at a code change.
     - moderate
     - Every binary leg is switched in its drain with its gate on the
       reference line (``sukhet_tail``).
     - The code-step transient, ``make code-step`` (doc/code_step.rst): the
       sequencer in Icarus through d_cosim steps the transistor mixer at
       ss_cold from 0+ to 7- and back to 0+. Every step of the pass is
       within 0.1 dB by 0.1 us after its strobe, and within 0.01 dB by
       9.0 us (code 1 to 2). The trim procedure waits 15 us after a code
       step.
   * - DR-6
     - The trim range is lopsided about code 4, and the step and span limits
       hold together only for a gain exponent between 0.55 and 0.7.
     - moderate
     - Design centre at code 3. The leg ratio is now 5/41 of the base
       (r = 0.122), chosen from the exponent measured at every corner
       (RV-2).
     - The codes bench prints the exponent at every corner (table below).
       conversion_gain_typical is met at code 3 (6.84 dB), and trim_span
       and trim_step at every corner.
   * - DR-7
     - The gain chain omits the input divider and over-allocates CFIX.
     - moderate
     - Each coupling capacitor is at least ten times its pair's gate node,
       and CFIX is a positive loss taken from a recorded run.
     - conversion_gain_typical, 6.84 dB at tt. CFIX is 0.47 dB, taken again
       from the trim bench at tt on the whole mixer extracted (doc/trim.rst).
   * - DR-8
     - The load resistor's head mismatch alone exceeds the IF offset row
       with a 1 um wide RG.
     - moderate
     - RG and RL were made 3 um wide, and are drawn 5.73 um wide, the
       generator's nearest width above.
     - if_offset with 30 fixed-seed samples at tt: 22.1 mV at 3-sigma, met.
   * - DR-9
     - The CPU budget was short by half for the two-tone run and the
       extracted core.
     - moderate
     - One ngspice session for each command bench, the iip3 step checked by
       halving, and measured CPU time recorded.
     - doc/iip3_step.rst (``make iip3-step``) and doc/cpu_time.rst.
   * - DR-10
     - The test-mode gains of the two polarities have opposite signs, so a
       plain mean is zero, and CFIX was worded both as a gain and as a loss.
     - moderate
     - Test-mode gain is the mean of the magnitudes, and CFIX is a positive
       loss.
     - tcltest cases testmode_gain-1.1 and 1.2 (gains of opposite sign) and
       search-1.1 to 1.4 (a stand-in deck whose polarities differ in sign and
       size).
   * - R2-1
     - The rows that must hold extracted (trimmed_gain,
       trimmed_gain_over_temperature, prediction_error, model_agreement) were
       judged on the schematic core.
     - serious
     - Every leaf and the top level are drawn, and signoff/sukhet.toml gives
       them their layouts, so every bench simulates the whole mixer
       extracted. CI builds the layouts with ``make layout`` before sign-off,
       and a missing layout fails the run.
     - The CI run notes no leaf as simulated from its netlist. The three
       trim rows are met on the whole mixer extracted, and the model bench
       fits the model from block runs on the leaves extracted and compares
       it with the whole mixer extracted (model_agreement).
   * - RV-1
     - The load carries the whole tail current, so at ss_hot OUT falls from
       1.28 to 0.87 V over the codes, the held quad leaves saturation, the
       follower current halves and the test-mode gain peaks at code 5.
     - serious
     - Units of 36 um by 0.2 um in place of 12 um by 0.15 um, which stay in
       moderate inversion and halve the output conductance that the V1 swing
       works against, and RG cut from about 480 to about 300 Ohm for the
       higher gain per unit current. A PMOS bleed was tried and dropped
       (design notes), so the architecture is unchanged.
     - trim_span at every corner (lowest 3.76 dB, ss_cold). The codes bench
       prints OUT, the follower current and the held quad's margin at codes
       0 and 7 (at ss_hot OUT 1.35 and 1.11 V, 0.74 and 0.55 mA), and the
       row held_quad_margin holds the margin at code 7 at 0.1 V or more
       (lowest 0.217 V, ss_hot). ``make sweep`` records the conversion gain
       over the codes at every corner (doc/code_sweep.rst). It rises at
       every code in both settings at every corner, by 0.009 dB at the
       least (linearity setting, ss_hot, code 6 to 7).
   * - RV-2
     - The first trim step reaches 0.925 dB at ff_cold, where the exponent
       is highest.
     - serious
     - Leg ratio cut from 6/38 to 5/41 of the base, so the first step holds
       at the highest exponent and the span at the lowest.
     - trim_step at every corner (largest 0.83 dB, ff_hot). The codes bench
       prints the exponent (table below) and the gain at every code.
   * - RV-3
     - The LO gate node rises above VDD, by 0.40 V at ff_cold in the
       linearity setting and in the gain setting at ss_hot and code 7, so
       the hold switches see more than the supply and the lift switch's
       n-well is forward-biased.
     - serious
     - LO coupling capacitor cut from 1.15 to 0.25 pF, which divides the LO
       to about 0.26 V on each gate, quad widened to 100 um, gain tap
       lowered to 0.30 and linearity tap to 0.38 of the way from VCMRF to
       VDD. Since RV-8 the quad is 150 um with a 0.35 pF capacitor, and the
       taps have given way to the VCMLO generator.
     - Rows lo_gate_headroom_gain (gatepeak bench, code 7, met, lowest
       0.202 V at ss_hot) and lo_gate_headroom_linearity (power deck,
       code 7, met, lowest 0.033 V at ss_hot). The linearity case was closed
       by Revision 3 (RV-8) after three recorded attempts.
   * - RV-4
     - At ss with low passives and 1.62 V the trim picks code 6, and pair 1
       in the linearity setting loses its saturation margin at the RF peak
       while IIP3 still reads well. At ss_cold and code 7 the replica mirror
       leaves saturation.
     - serious
     - The wider units lower pair 1's VGS, and the wider quad its own.
       IIP3 is taken at the trimmed code, which is not clamped.
     - Rows pair1_margin_trimmed (iip3 bench, met, lowest 0.165 V),
       pair1_margin_code7 (iip3 bench, second two-tone at code 7, met,
       lowest 0.131 V at ss_hot) and replica_margin (power deck, met,
       lowest 0.211 V at ss_hot). The crossings are in doc/crossings.rst.
   * - RV-5
     - The offset deck passes with test mode broken: a hold off the rails
       or a dead follower reads a smaller offset, and one polarity is
       judged.
     - moderate
     - The deck measures both polarities and reports the signed offset of
       the larger, and adds 1000 mV where the held gates are not within
       50 mV of their levels (since RV-12 the hold level and VSS) or the IF
       common mode lies outside 0.25 V to VDD less 0.5 V.
     - if_offset, 22.4 mV at 3-sigma. The planted fault
       tests/faults/lift_gate.patch (lift switch driven from the other
       side's logic) is caught by if_offset in the CI run.
   * - RV-6
     - Little trimmed-gain margin before extraction: 6.61 dB at ff and
       27 C, with a prediction error of 0.20 dB, and drawn wiring lowers the
       900 MHz gain more than the test-mode gain.
     - moderate
     - CFIX is taken again at tt and code 3 from the trim bench whenever the
       mixer's netlist changes, now on the whole mixer extracted (0.4705 dB,
       committed as 0.47 dB), and every trim row is judged on it.
     - trimmed_gain 6.84 to 7.30 dB, trimmed_gain_over_temperature 6.11 to 8.33 dB,
       prediction_error -0.076 to +0.089 dB (doc/trim.rst).
   * - RV-7
     - The design has no feedback amplifier and no self-biased block, but no
       document said so.
     - moderate
     - The README says so with the reason. IREF comes from the pin, the
       replica is a diode-connected mirror, and the VCMLO generator is an
       open stack on copies of that current. No fix added a loop, so no
       stability bench is owed.
     - The README, section Stability and start-up.
   * - RV-8
     - Revision 3 alone leaves the linearity stack about 0.1 V short at
       ss_hot and code 7: the isolated well gives only about 0.09 V, and
       lowering the gate peak the 0.12 V that the headroom row needs lowers
       V1 as much.
     - serious
     - The stack is written at the LO crossing (design notes). The quad
       moves into two isolated p-wells and grows to 150 um, TAIL falls from
       0.29 to 0.19 V with 16 um tail units and a stiffer SREP divider, and
       VCMLO comes from its own generator (a diode replica of the quad on
       VCMRF less a threshold plus the margin) with a ceiling at VDD less
       the gate amplitude. The degeneration stays at 100 Ohm, because 62 Ohm
       cost 2.3 dB of IIP3.
     - lo_gate_headroom_linearity (lowest 0.037 V) and pair1_margin_code7
       (lowest 0.138 V), both at ss_hot, met at every corner, and
       ``make crossings`` (doc/crossings.rst). The power bench prints the
       whole stack. The gatepeak bench prints the wells' capacitance from the
       extraction (85 fF on V1P and V1N together) and the conversion gain
       that it costs at code 3 (0.056 dB at tt, at most 0.068 dB).
   * - RV-9
     - Resistively loaded LO buffers for the I/Q pair take 5.5 to 7.2 mW
       against 6 mW for the divider.
     - serious
     - Each latch output drives one LO pin through a CMOS driver and a
       series MIM capacitor, which takes C VDD^2 f.
     - lodiv_power, 4.04 mW at tt, and iq_power, 21.7 mW for the whole
       pair in the linearity setting at code 7 (signoff/sukhet_iq.toml).
   * - RV-10
     - Divider start-up leaves the LO coupling capacitors up to 0.19 V off.
     - serious
     - The operating point is taken with the divider balanced, and every
       driver stage is the same unit inverter, so each driver sits at its
       first stage's trip level and each series capacitor starts at its
       running charge. A 50 ps pulse into the master latch starts the
       divider after t = 0.
     - The iq bench prints each driver's output less its first gate at the
       operating point (under 0.04 mV) and the start-up time (1.2 ns at
       the most) at every corner. The divider bench starts the divider in
       both signs at 1.71 GHz at every corner.
   * - RV-11
     - A resistively loaded LO swing follows the resistor corner by +17 to
       -16 %.
     - serious
     - The CMOS drivers' swing follows VDD.
     - The iq bench prints the gate peak, pair 1's margin and the hold
       level less the operating peak of each mixer at every corner
       (datasheet, section I/Q pair).
   * - RV-12
     - A hold at the switching level trips the offset deck's hold check,
       which wanted the held-high gate within 50 mV of VDD.
     - moderate
     - The hold lifts the high gate to VHOLD from the VCMLO generator, and
       the deck compares it with VHOLD and the held-low gate with VSS,
       within 50 mV each. The window is not widened. The planted hold fault
       is rewritten for the new lift switches.
     - if_offset (22.4 mV at 3-sigma, largest hold error 0.4 mV), and
       tests/faults/lift_gate.patch caught by if_offset in the CI run.
   * - RV-13
     - ``make sim`` fails on a fresh clone, because the drawn core's layout
       is not built.
     - serious
     - ``make sim`` depends on the layout and the model, and .ci/run runs it
       first, before any other target.
     - .ci/run on every clean clone.
   * - R3-1
     - The LO gates' DC level starts about 65 mV above VCMLO, because the
       gate capacitance is nonlinear, and relaxes through the 1 MOhm bias
       resistors in about 0.65 us. The benches measured before it settled,
       so pair 1's margin at code 7 read 0.148 V at ss_hot where it settles
       to about 0.09 V, under its row.
     - serious
     - The power deck, the iip3 bench, the gatepeak bench's LO peak and
       the lodrive bench hold the bias resistors at 20 kOhm for the first 80 ns
       and then restore them, so the coupling capacitors start the
       measurement with their settled charge. The margin resistors and the
       hold resistor were set again from settled figures.
     - pair1_margin_code7 and lo_gate_headroom_linearity, both settled. A
       one-off probe at ss_hot read the same margin at 200 and 400 ns after
       the restore (0.096 V before the resize), against 0.0975 V after
       1.39 us in the review's long run. The conversion bench and the
       trim still measure at 22 to 44 ns, where the gain at tt and code 3 is
       0.04 dB above its settled value.
   * - R3-2
     - The hold source and its return sink were not matched: at ss_cold,
       linearity, code 0 the source gave 27.7 uA and the sink took 33.7 uA,
       because they sit at different VDS with L = 0.5 um, and the 6 uA came
       out of the quad replica, lowering VCMLO by about 50 mV.
     - moderate
     - The hold pair is 1 um long, and the sink is 8 % narrower for its
       higher VDS. The source and sink now agree within 7 % at code 2 at
       the five corners and at ss with low passives and 85 C (probe runs).
     - pair1_margin_trimmed and pair1_margin_code7 at every corner.
   * - R3-3
     - The tail's base leg left saturation at ss_hot and code 0 (VDS 11 to
       20 mV under VDSAT), so the replica ran 1.19 to 1.25 times ITAIL/16.
     - minor
     - Tail units of 16 um (VDSAT near 0.12 V at ss_hot), and an SREP
       divider of about 280 Ohm and 3 kOhm, which moves 16 mV over the codes.
       The base leg keeps 0.038 V over VDSAT at ss_hot and code 0 and
       0.054 V at code 7 (probe runs).
     - trim_span and trim_step at every corner and crossing.
   * - RV-14
     - Drawing the other leaves renames the devices that the benches reach
       by their schematic names.
     - serious
     - Every bench finds what it reads or alters by its connections
       (``sukhet::netlist``): the LO gate bias resistors as the chains of
       segments from LOGP and LOGN to VCMLO, the replica mirror output as
       the PMOS from VDD to VCMRF, the tail switches as the NMOS from TAIL
       to a drain mirrored from IREF, the followers and sinks, pair 1's
       fingers, the quad wells' capacitors and the RF enable switches
       through their coupling capacitors. An inner net is found in the
       schematic's form (xcore.v1p) or the flat extraction's (xcore_v1p).
       Each held segment is read back after every alter
       (``sukhet::bench::hold_chains``).
     - Closed. signoff/sukhet.toml and signoff/sukhet_iq.toml with every
       leaf drawn and the whole mixer extracted (the CI run); tcltest cases
       in netlist.test, hold_chains-1.1 to 1.3 and alter_checked-1.2 and
       1.3.
   * - RV-15
     - Planted faults in leaves that get drawn stop reaching the simulated
       netlist.
     - serious
     - tail_weights, lift_gate and lo_bias_net patch the leaf's layout
       script as well as its netlist, and each fault rebuilds the layout
       (``make layout``), so LVS still matches and the row sees the fault
       in the whole mixer extracted.
     - Closed. The faults check of ``signoff run signoff/sukhet.toml`` in
       the CI run.
   * - RV-16
     - The image rejection in dB under mismatch is far from normal, and
       0.1 dB with 1 degree gives 39.6 dB, not 40 dB.
     - serious
     - The 3-sigma row is taken on the linear image-to-wanted ratio, the
       worst sample's rejection is a second row at 25 dB, and the phase
       budget at every corner is 0.9 degree.
     - image_ratio_mismatch and image_rejection_mismatch on 30 samples at
       tt, image_rejection, iq_phase_error and iq_gain_imbalance at every
       corner. tcltest cases image_ratio-1.2 and 1.3 check 40.2 and 39.6 dB.
   * - RV-17
     - A balanced start settles the gates' differential DC only, and their
       common mode relaxes over about 0.65 us.
     - serious
     - The pair's benches hold every gate and pin bias resistor at 20 kOhm
       for the first 40 ns, found by connection and read back, then restore
       them. The pin resistors are 20 kOhm as drawn (see R4-2). 40 ns moves
       no figure by its limit against 80 ns (doc/iq_settle.rst).
     - The iq bench prints each gate's DC less VCMLO and each pin's DC less
       VSS in the measurement window at every corner: 15.7 mV and 1.2 mV
       at the most with the 40 ns hold (6.8 and 1.0 mV with 80 ns). Its CPU
       time is in doc/cpu_time.rst.
   * - RV-18
     - The plan sized the divider's series capacitor for the old 130 fF pin
       load.
     - moderate
     - 167 fF, from the signed-off mixer's 185 fF pin load and 15 fF of
       route, for about 0.41 V peak per side at 1.8 V.
     - iq_prediction_error at every corner: -0.112 to +0.173 dB.
   * - RV-19
     - The pending list omitted the unbuilt I/Q pair.
     - moderate
     - sukhet_lodiv and sukhet_iq stood in signoff/pending from the first
       change for the pair until both were built in transistors. The
       divider stands there again until it is drawn.
     - The pending list that CI prints.
   * - RV-20
     - Planted faults took half of CI's wall time, because each reran a
       long bench.
     - moderate
     - The codes bench keeps its test-mode .ac sweep and operating points,
       and its LO and conversion transients moved to the gatepeak bench.
       The pair's fault is aimed at the divider bench.
     - doc/cpu_time.rst: the codes bench at tt fell from 79.2 to 6.6 CPU s,
       and the mixer's faults stage from 348 s to 70 s in a whole CI of
       27 min 13 s with the pair's run added.
   * - RV-21
     - The pair's fixture pulse and the iq bench reach the divider by its
       schematic names (xdut.xdiv.mp and each driver's a and d), which a
       flat extraction of the drawn divider renames.
     - serious
     - Open until the divider is drawn. The look-ups are to go through the
       netlist package by connection, with a tcltest case on a flat
       extracted-style pair netlist. The divider bench now runs the divider
       alone, where MP and MN are the nets that its layout is to label.
     - Listed in signoff/pending.
   * - RV-22
     - The divider's fault patched only its netlist and reran four
       whole-pair transients at every corner.
     - serious
     - The fault reruns the divider bench, which now simulates the divider
       alone (RV-24). Its layout patch waits for the divider to be drawn
       with its own configuration.
     - The faults check of ``signoff run signoff/sukhet_iq.toml`` in the CI
       run. Listed in signoff/pending until the divider is drawn.
   * - RV-23
     - The phase error was abs(difference) - 90 degrees, so a pair on the
       wrong sideband read as a good one.
     - serious
     - The departure is the phase of IFI less the phase of IFQ, less -90
       degrees, with its sign. The iq and iq_mismatch benches print the
       difference, and the datasheet states the sideband and the combiner.
     - tcltest cases iq_balance-1.1 to 1.4b in both orders. ``make
       sideband``: with Q's LO pins crossed the pair reads a departure of
       -179.997 degrees and -91.6 dB, and misses image_rejection and
       iq_phase_error (doc/sideband.rst).
   * - RV-24
     - CI took 69 minutes and 378 CPU minutes on eight cores, and a landing
       on a slower machine passed its time limit.
     - serious
     - The divider bench runs the divider alone into the mixer's LO pin
       load. The trim search keeps only the nodes it reads and drops each
       plot, so a pair run holds 0.94 GB, not 2.3 GB. The pair runs at 20
       ps with a 40 ns hold, from recorded checks, and the mixer's
       conversions at 20 ps. The pair's configuration runs on as many runs
       as the cores and memory allow, with the mixer's beside it on half.
     - Open. doc/cpu_time.rst: the fresh-clone CI took 44 min 57 s and
       296 CPU min on eight cores (69 min and 378 before), over 40 min and
       240 CPU min. Listed in signoff/pending.
   * - RV-25
     - A model row on image rejection at the nominal drive would compare
       numerical noise.
     - moderate
     - The model's pair is to take its phase error from LO2's duty by an
       equation and be compared with the extracted pair at 48 % duty, where
       ``make lo2-drive`` reads 31.1 dB at tt.
     - Listed in signoff/pending (the model's pair is not built).
   * - RV-26
     - No bench drove LO2 off 50 % duty, and the datasheet gave no LO2
       window.
     - moderate
     - ``make lo2-drive`` records the pair's gains, signed phase error and
       image rejection against LO2 duty and drive at tt, and the datasheet
       states the window.
     - doc/lo2_drive.rst: 1.59 degrees a percent, 40 dB from 49.05 to
       50.95 % duty, 30 dB from 47.68 to 52.32 %, and above 93 dB from
       -6 to +3 dB of drive.
   * - R4-1
     - The pair's benches break CI's CPU budget: two mixers with drivers
       over a 124.5 ns settled transient take 282 to 302 CPU s a run, and
       30 mismatch samples alone take some 150 CPU min.
     - serious
     - The pair's transients run at 20 ps, where halving the step moves the
       phase error by 0.0125 degree and each path's gain by 0.0044 dB on
       two mismatch samples (doc/iq_step.rst), and are measured over one IF
       period from 44 ns. The fault is aimed at the divider bench, which
       now runs the divider alone (RV-24).
     - doc/cpu_time.rst, with the whole CI timed.
   * - R4-2
     - Restoring the 20 kOhm settling resistors freezes part of each node's
       tilt at the LO rate as an offset, 10 to 21 mV of gate differential
       with 1 MOhm pin resistors.
     - moderate
     - The pin resistors are 20 kOhm as drawn, so their hold changes
       nothing. The gates' own 1 MOhm resistors belong to the signed-off
       mixer and keep a remainder of a few mV.
     - The iq bench's gate and pin DC figures at every corner (RV-17).
   * - R4-3
     - At a balanced operating point a driver chain sits at a rail, not at
       its switching average, because its stages trip at different levels.
     - moderate
     - Every stage is built of one unit inverter and the first is
       self-biased, so all sit at one trip level. TEST parks the driver at
       its first gate, not through a gate of another kind (design notes,
       section The I/Q pair).
     - The iq bench's driver_op_spread_mv at every corner, and the lodrive
       block bench.
   * - R4-4
     - A CML latch output driving an inverter directly gives about a 30/70
       duty cycle at ss_hot, which lifts the gate peak by about 85 mV.
     - moderate
     - Each driver's input is AC-coupled into a self-biased inverter that
       switches at its own trip level.
     - The iq bench prints each LO pin's duty cycle (0.448 to 0.485, each
       pin's time above its mean) and each mixer's gate amplitude over VCMLO
       at every corner. The duty falls below half at ss_cold (design notes,
       section The I/Q pair).
   * - R4-5
     - Leaving test mode is slower than assumed, and a divider stopped by
       its tails never restarts in a deterministic simulator.
     - minor
     - The trim procedure waits 10 us after test_in falls (worked by hand).
       Every pair bench takes a fresh operating point and starts the
       divider with its pulse, and no bench lowers TEST during a transient.
     - doc/trim.rst, section The I/Q pair. The exit from test mode was not
       simulated.
   * - TP-1
     - The trim procedure gave CFIX twice as 0.58 dB, not the committed
       0.47 dB, so a tester could pick one code higher.
     - minor
     - One statement of 0.47 dB. The plot reads tcl/sukhet/trim.tcl.
     - A search of doc/ and scripts/ for CFIX.

Gain exponent
-------------

The exponent is the least-squares slope of test-mode gain in dB against
20 log10 of the tail current over the eight codes, from the codes bench.
With r = 5/41 a first step of at most 0.9 dB and a span of at least 3.5 dB
hold together for an exponent between 0.65 and 0.9. The first whole mixer
(12 um units, r = 6/38) needed 0.55 to 0.7.

======== ================== ============
Corner   First whole mixer  CI run now
======== ================== ============
tt       0.54               0.73
ss_cold  0.47               0.69
ss_hot   0.32               0.73
ff_cold  0.58               0.73
ff_hot   0.53               0.78
======== ================== ============
