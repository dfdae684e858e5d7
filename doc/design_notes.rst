Design notes
============

These notes keep each failure that we met while building the mixer, with
its cause and its fix, the attempts at rows that are still missed, and the
places where the circuit departs from the architecture. The first section
covers the first whole mixer, whose figures are from the schematic with
estimated wire loads. The later sections cover closing the corners and
drawing the core. Where a figure came from a one-off run that is not kept
in the project, the note says so.

Failures and fixes
------------------

RF enable switch terminals
   The first cut of ``sukhet_rfin`` listed the enable switch terminals out of
   the kit's drain, gate, source, body order, so the RF path did not pass
   through the switch channel and the conversion gain was far below the
   budget. The instances were rewritten in kit order, and every MOS line in
   the project now follows it.

Pair width and VCMRF
   With 8 um pair units the replica put VCMRF so high that the tail and the
   enable switches lost their margin at code 7. The units were widened to
   12 um at L = 0.15 um, which lowers the VGS at the same current and keeps
   gm/ID near 13 in the gain setting.

Quad width
   A 10 um quad had too little gm at code 7. The V1 nodes swung with the RF
   current and the held quad in test mode sat in triode, so the test-mode gain
   did not follow the conversion gain. The quad devices are now 40 um.

VCMLO tap too low
   The first divider put VCMLO too low for the linearity setting, and pair 1
   ran into triode at the RF peak. The divider was made stiffer (about
   100 kOhm in all) and the linearity tap moved to 0.75 of the way from VCMRF
   to VDD. The iip3 bench prints the pair's margin at every corner.

Load switch resistance at ss_hot
   The PMOS load switches added enough resistance at ss_hot to move the gain
   and the output level. They are now 150 um wide, about 30 Ohm at ss and
   85 C.

Replica source rising with the code
   With the replica's common source returned through a plain resistor, SREP
   rose by about 190 mV from code 0 to code 7 and took that headroom from the
   load. SREP is now fed from a divider, so it moves about 90 mV over the
   codes.

Quad in triode at the LO peak
   The sweep bench showed, at tt, a conversion gain that peaked at code 5
   (7.69 dB) and fell to 7.51 dB at code 7, while the test-mode gain still
   rose by 0.63 dB over the same codes. The prediction was then 1.25 dB above
   the conversion gain at code 7, against 0.04 dB at code 3. The cause was the
   gain tap at 0.65 of the way from VCMRF to VDD, which put VCMLO at 1.56 V.
   The LO peak then took the quad gates to 1.94 V, and at code 7 the quad's
   VDS fell to 21 mV. Test mode held the high gate at VCMLO, so it never saw
   the LO peak. The gain tap is now 0.35 of the way, and the held-high gate
   goes to VDD, as the architecture has it. At the LO peak the switching quad
   and the held quad now sit at nearly the same gate voltage. The prediction
   now lies 0.19 to 0.22 dB above the conversion gain at every code at tt. The
   change costs test-mode span (3.75 to 3.55 dB at tt, 3.86 to 3.44 dB at
   ff_hot) and raises the first step at ff_cold from 0.89 to 0.92 dB. Both
   rows are listed as open. The before figures are from ``make sweep`` and the
   codes bench at tt on the old circuit. The after figures are from the same
   two runs on the new one (doc/code_sweep.rst). The divider value was chosen
   from one-off runs of test mode and conversion at codes 0, 3, 5 and 7 at
   tt, ss_hot and ff_cold, on tap fractions from 0.25 to 0.65. Those runs are
   not kept.

Supply in a control block
   The power deck first used ``{vdd}`` inside ``.control``, where ngspice does
   not substitute parameters. It now takes the supply voltage by a ``meas``
   of ``v(vdd)``.

Source names in an interactive session
   In the noise bench, ``noise ... VRF1`` failed in the piped ngspice session
   until the source was written in lower case. The benches now use lower case
   names in typed commands.

A session reply spilling into the next command
   The tests of the ngspice session showed that a command which failed left
   the rest of its reply in the pipe, where the next command read it. Unknown
   commands and unknown vectors in ``print`` were not caught either. The
   session now reads every reply to its marker before it raises the error, and
   both messages are caught.

A conversion record without the RF tone
   The conversion gain took any non-zero 900 MHz component as the input, so a
   record with the RF and IF pins exchanged gave a plausible gain. The RF tone
   must now carry more than half the peak at the RF pins.

Closing the corners
-------------------

Trim compressed at the high codes
   The test-mode span missed 3.5 dB at ss_cold (3.07 dB), ss_hot (1.86 dB)
   and ff_hot (3.44 dB), and the first step reached 0.925 dB at ff_cold, in
   the CI run of the first whole mixer. Three causes added up. The load
   carried the whole tail current, so at ss_hot and code 7 OUT fell to
   0.87 V, the held quad left saturation and the follower current halved.
   The 12 um, 0.15 um units ran in strong inversion, where the gain exponent
   falls as the current rises. The V1 nodes swung as much as the gates, and
   the short channel's output conductance took signal current in
   proportion. The units are now 36 um by 0.2 um, which keeps them in
   moderate inversion and halves their output conductance. The gain per
   unit current rose by about 2.5 dB, so RG went from about 480 to about
   300 Ohm, and OUT now stays 0.3 V or more below VDD at code 7. The leg
   ratio went from 6/38 to 5/41 of the base (r = 0.122), because the first
   step is set by the highest exponent, at ff and low current. In the CI run
   with the drawn core the span is 3.70 to 4.35 dB and the largest step 0.74
   to 0.85 dB at the five corners.

A PMOS bleed, not adopted
   We first tried a PMOS mirror that fed each OUT node the code's share of
   the tail current, from a 1/8 copy of the binary legs, so that RG carried
   the code 0 current at every code. With 96 um, 0.5 um output devices the
   span at ss_hot rose to 3.01 dB, but it fell to 3.30 dB at tt and to
   2.30 dB at ff_hot, because the bleed's output conductance at OUT grew
   with the code. With 480 um, 1 um devices ss_hot reached 3.43 dB and the
   first step at ff_cold rose to 0.92 dB. The bleed would have added noise
   at OUT and a block to the architecture, and the resized units met both
   rows without it, so it was dropped. These were one-off runs of the codes
   bench and are not kept.

LO gate above VDD
   With a 1.15 pF LO coupling capacitor the quad gates swung about 0.37 V
   about VCMLO, so the gate peak rose above VDD at ss in the gain setting
   (0.08 V at ss_cold and code 7) and at every corner in the linearity
   setting. The coupling capacitor is now 0.25 pF, which divides with the
   quad gates to about 0.26 V, and the quad is 100 um wide, which lowers its
   VGS. The gain tap moved from 0.35 to 0.30 of the way from VCMRF to VDD.
   The gain setting now keeps 0.068 V or more below VDD at code 7 at every
   corner (codes bench, CI run). The linearity setting does not, as the next
   section records.

Offset deck blind to a broken hold
   The offset deck read one polarity, and a hold that never reached the
   rails, or a dead follower, gave a smaller offset. The deck now measures
   both polarities, reports the signed offset of the larger one, and adds
   1000 mV to it for a sample whose held gates are not within 50 mV of the
   rails or whose IF common mode lies outside 0.25 V to VDD less 0.5 V. A
   planted fault in the lift switch drive (tests/faults/lift_gate.patch)
   shows the deck catching it, where the hold alone reads an offset near
   0 mV. A first version printed a flat 1000 mV, and signoff then refused
   the run, because 30 equal samples show no mismatch at all. The sample's
   own offset is now kept under the 1000 mV.

Second operating point in a deck
   The power and offset decks failed with "RHS invalid" once they ran a
   second analysis, because each analysis starts a new plot and the earlier
   vectors are then out of scope. The decks now name such vectors with their
   plot (``op1.replica_margin``).

Devices of the drawn core have no schematic names
   The extraction names the core's devices by number, finger by finger, so
   probes such as ``@m.xdut.xcore.xq1...`` fail on the extracted core. The
   codes and iip3 benches now find the fingers in the simulated netlist by
   their gate and their drain and source nets (``devices_between``), and the
   tail current is summed over the tail's own switches.

Untrimmed spread
   The printed untrimmed gain at 27 C and code 3 now runs from 5.89 dB at ff
   to 7.77 dB at ss (CI run), against 6.61 to 7.96 dB on the first whole
   mixer, so ff falls below the 6 dB of that printed row. The row is a
   stretch row and gates nothing, and the trim brings ff to 6.99 dB at
   code 5. The cause of the wider spread at ff was not looked into.

Linearity setting at code 7
---------------------------

Two rows of the project's own were missed at ss in the linearity setting at
code 7 until Revision 3 of the plan: the LO gate peak must stay at or below
VDD (lo_gate_headroom_linearity), and pair 1 must keep 0.1 V of saturation
margin at the RF peak (pair1_margin_code7). Both are now met at every corner
and crossing. The figures below are VDD less the LO gate peak at code 7,
then pair 1's margin at code 7, in volts.

========================= ========= ========= ========= ========= =========
Attempt                   tt        ss_cold   ss_hot    ff_cold   ff_hot
========================= ========= ========= ========= ========= =========
1, resized units, quad    -0.273    -0.318    -0.321    -0.221    -0.224
40 um, 1.15 pF, tap 0.75  0.246     0.118     0.032     0.484     0.399
2, quad 80 um, 0.34 pF,   -0.189    -0.241    -0.238    -0.133    -0.133
tap 0.75                  0.287     0.155     0.078     0.518     0.444
3, quad 100 um, 0.25 pF,  +0.016    -0.104    -0.120    +0.154    +0.141
tap 0.38                  0.158     0.085     0.024     0.301     0.251
4, Revision 3 (committed) +0.182    +0.059    +0.033    +0.444    +0.394
                          0.233     0.152     0.131     0.233     0.243
========================= ========= ========= ========= ========= =========

* Attempts 1 and 2 were one-off runs of the power deck with the RF tone at
  the peak of the two IIP3 tones, taking VTH from pair 1 itself, on the
  schematic. They are not kept.
* Attempt 3 is the CI run of the earlier drawn core, measured before the
  LO gates' bias had settled. Attempt 4 is ``signoff run
  signoff/sukhet.toml`` on the core drawn with the isolated wells, measured
  after the gate bias has settled (headroom from the power deck, margin
  from the iip3 bench's second two-tone transient at code 7).

The two rows pulled against each other while VCMLO was divided from VCMRF
to VDD, because VCMLO could not go below VCMRF, and at ss and code 7 the
replica put VCMRF near 1.41 V. Revision 3 writes the stack at the LO
crossing, where the two gates of a side meet at VCMLO and V1 is lowest.

The stack at ss_hot (1.62 V, 85 C), linearity setting, code 7
-------------------------------------------------------------

============================== =========== ===========
Level                          Attempt 3   Revision 3
============================== =========== ===========
TAIL                           0.293 V     0.185 V
Degeneration drop              0.135 V     0.131 V
Pair 1 VGS                     0.995 V     0.966 V
V1 at the LO crossing          0.786 V     0.788 V
Quad VGS at the crossing       0.709 V     0.585 V
VCMLO                          1.495 V     1.373 V
LO amplitude on the gate       0.254 V     0.214 V
VDD                            1.62 V      1.62 V
VDD less the LO gate peak      -0.120 V    +0.033 V
Pair 1 margin at the RF peak   0.024 V     0.131 V
============================== =========== ===========

The Revision 3 column is the power deck and the iip3 bench of
``signoff run signoff/sukhet.toml`` with the core extracted, after the LO
gates' bias has settled. The attempt 3 column comes from a one-off probe
deck of the old schematic at the same point (single RF tone at the
two-tone peak, gate bias not settled), which is not kept, except the last
two lines, which are from its CI run. The LO amplitude is the gate peak
less VCMLO, so it is about 0.06 V larger before the bias settles. The
relief came from these places:

* The quad sits in two isolated p-wells with its body on V1, which removes
  its body effect. With the quad widened from 100 to 150 um its VGS at the
  crossing fell by 0.12 V. The well alone gave about 0.11 V in a probe run.
* TAIL fell by 0.11 V. The tail units grew from 4 to 16 um, which brings
  the base leg's VDSAT at ss_hot from 0.18 to about 0.12 V, and the SREP
  divider was made stiff and low (about 280 Ohm and 3 kOhm), so SREP moves
  about 16 mV over the codes instead of 90 mV. The base leg keeps 0.038 V
  over VDSAT at ss_hot and code 0 and 0.054 V at code 7 (probe runs), and
  trim_span and trim_step hold at every corner.
* VCMLO has its own generator (below), no longer tied to sit above VCMRF.
* The degeneration stays at 100 Ohm. Cutting it to 62 Ohm bought 0.04 V at
  code 7 and cost 2.3 dB of IIP3 at ss_cold (3.75 to 1.44 dBm in
  schematic runs of the iip3 bench at ss_cold and ss_hot), which would have
  lost the IIP3 stretch row, so the lower TAIL was taken instead.
* The LO amplitude on the gate is not lowered. The wider quad needs a
  coupling capacitor of 0.35 pF to keep about 0.27 V on the gate, and the
  gain setting keeps 0.2 V or more of headroom at code 7.

VCMLO generator
---------------

VCMLO is the top of a stack carried by ITAIL/64 from the replica's PMOS
mirror. From the bottom, a source follower (XLF, pair 1's device type and
length, near weak inversion) puts the level at VCMRF less about a threshold,
two resistors add the saturation margin (the second one shorted in the gain
setting), and a diode-connected LVT device in an isolated well, 1/16 of a
quad device at the crossing current, adds the quad's VGS. V1 at the
crossing then follows VCMRF - VTH + margin over process, supply,
temperature, code and setting.

A constant current of about 33 uA from a PMOS mirror flows through XRH
from VHOLD into VCMLO, and an NMOS sink takes it back out of VCMLO. VHOLD
is the hold level of test mode, one settled gate amplitude (0.24 V) above
VCMLO. When VCMLO plus that amplitude reaches VDD, the PMOS source runs out
of headroom, the sink pulls the stack down, and VCMLO stops near VDD less
the gate amplitude. This is the ceiling. It is soft, over a few tens of mV,
so the margin resistors are sized to put the stack near the ceiling at ss.

Failures met on the way:

Triode-edge level
   The first generator took its level from a copy of the half pair fed
   with 80 % of its saturation current, so its drain sat at the edge of
   triode. A clamp that stole 11 uA of the 55 uA stack current moved VCMLO
   by 0.12 V at ss_hot, because a triode device near saturation changes its
   VDS steeply with its current. In the follower stack that replaced it a
   change of current moves only the margin resistors' drop and the
   replica's weak-inversion VGS.

PMOS clamp at ss_cold
   A separate clamp, a PMOS from VCMLO whose gate was set by a diode copy
   below VDD less an I R drop, left its reference sink with 0.08 V of VDS
   at ss_cold, where the PMOS threshold is near 1 V, so the reference
   current fell by 30 % and the ceiling moved with temperature the wrong
   way. The hold source's own headroom serves as the ceiling instead.

Reference current bins
   A 0.72 um sink mirrored from the 24 um reference diode gave a current
   20 % lower at -40 C than at 85 C, because the two sit in different
   model bins. The generator's constant currents now come from devices of
   8 um or more.

Gate bias not settled in the benches
   The LO gates' DC level starts about 65 mV above VCMLO, because the
   quad's gate capacitance is nonlinear, and relaxes through the 1 MOhm
   bias resistors in about 0.65 us. The benches measured in the first
   50 to 220 ns, so the first sizing read pair 1's margin at code 7 as
   0.148 V at ss_hot where it settles near 0.09 V, and read the gate peak
   about 0.05 V too high. The power deck, the iip3 bench, the codes
   bench's LO peak and the lodrive bench now hold the bias resistors at
   20 kOhm for 80 ns and then restore them, and the margin resistors and
   XRH were sized again on the settled figures. The conversion bench and
   the trim still measure in the first IF periods, where the gain at tt
   and code 3 reads 0.04 dB above its settled value (a 1.45 us run of the
   review).

Tail at the edge of saturation
   With 8 um tail units and the SREP divider sized for code 7, the base leg
   at ss_hot and code 0 sat 11 to 20 mV under its VDSAT, and the replica
   ran up to 1.25 times ITAIL/16. The units are now 16 um and the divider
   stiffer (about 280 Ohm and 3 kOhm), which leaves the base leg 0.038 V
   over VDSAT there at the same TAIL at code 7.

Hold source and sink apart
   With 0.5 um devices the hold source gave 27.7 uA and its sink took
   33.7 uA at ss_cold, linearity, code 0, because they sit at different
   VDS. The difference came out of the quad replica and lowered VCMLO by
   about 50 mV. The pair is now 1 um long and the sink 8 % narrower, and
   they agree within 7 %.

Drawing the core
----------------

The core is drawn by layout/sukhet_core.tcl. These failures were met while
writing it, each found by DRC, LVS or a silent exit.

Resistor at minimum length
   At exactly 0.5 um Magic's full rules flag a 0.01 um sliver across the
   res_high_po body when the layout is read back. The degeneration
   resistors are 0.51 um long, 5.73 um wide (the widest that the generator
   draws), which gives the same 101 Ohm as the 8 um by 1.2 um schematic
   device within 1 %.

Identical generated cells
   Magic will not place a generated cell on top of an identical one. The
   script generates each device at its own place and then moves it.

Same-net metal spacing
   Two metal 3 landings of one net 0.25 um apart broke the spacing rule,
   which does not know nets. Close landings on a track are now joined.

Width rounding
   16 fingers of 9.375 um extracted as 9.38 um, outside the 1 % that LVS
   allows over the switch. The load switches are 20 fingers of 7.5 um.

Long-gate fingers
   With L of 0.26 um or more the generator contacts both ends of every
   finger, and the contacts left unjoined broke the metal 1 minimum area.
   The gate straps run across all fingers.

Neighbouring guard rings
   Abutting bounding boxes left implants and n-wells too close. Neighbours
   overlap by 0.53 um and share one side of their guard rings.

Silent failures
   Magic exits 0 after a Tcl error, and KLayout exits 0 on ``sys.exit`` with
   a message. ``make layout`` checks that the .mag was written, and the
   picture script exits 1 on an error.

Drawing the leaves and the whole mixer
--------------------------------------

Each leaf is drawn by its own script in layout/ (sukhet_rfin.tcl,
sukhet_load.tcl, sukhet_tail.tcl, sukhet_loin.tcl, sukhet_bias.tcl and
sukhet_ifbuf.tcl), and layout/sukhet.tcl places them and joins them with
straight wires (doc/layout.rst). These failures were met while writing
them, each found by DRC, LVS or a run of the leaf's own configuration.

Resistor widths the generator cannot draw
   The kit's generator draws res_high_po at 0.35, 0.69, 1.41, 2.85 and
   5.73 um only. The load's 3 um resistors are now 5.73 um wide (RG 5.23 um
   long, RL 4.56 um), 369.0 and 331.0 Ohm at tt as before. The pins' return
   resistors in sukhet_rfin and six resistors of sukhet_bias moved to 1.41
   or 2.85 um with lengths that keep their values at tt. The wider head is a
   smaller share of the load resistors, so their values move about +0.45 %
   at 85 C and -0.4 % at -40 C against the 3 um design.

Long bias resistors
   The 1 MOhm LO gate resistors are 32 segments of 31.25 um and the 2 MOhm
   RF gate resistors 41 segments of 50 um, in series on metal 1. LVS merges
   the segments. Each segment adds its own contacts, so the extracted
   2 MOhm resistors simulate about 2 % high, and the 0.35 um named-width
   model gives the 1 MOhm ones about 15 % above the generic model of the
   schematic (1.12 against 0.97 MOhm at tt). Both only move the coupling
   corners, which stay far below 1 MHz.

Capacitor size
   The MIM generator stops at 30 um a side, so each 31 um capacitor of
   pairs 2 and 3 is two halves of 22 by 21.73 um in parallel.

Capacitor spacing
   Vias and other metal 3 within 1.34 um of a bottom plate broke capm.11
   and capm.2b_a. The plate contacts now sit 1.6 um out and the capacitor
   rows are padded by 1.6 um.

Integer division in Tcl
   The tail's 1 um risers for IREF and CODE were never drawn, because
   ``$width / 2`` on integers is 0. LVS found IREF and CODE open. The risers
   divide by 2.0.

Notches between n-wells
   Adjacent PMOS of different widths in sukhet_bias left notches between
   their n-wells (nwell.2a). One n-well now covers each row's PMOS.

Span of a centred row
   The core's span procedure, copied into the new scripts, returns a row
   1.06 um narrower than it is drawn, so every centred row of the core sits
   0.53 um right of its axis. The quads and switches are still mirrored
   about their own centre, 42.635 um in the core's cell, which the top level
   uses as the P/N axis. The core's V1 risers, placed from the axis, sit
   0.5 and 1.5 um from the row ends. The new scripts start the sum at the
   overlap and are centred exactly. The core was left as drawn.

Reference of the follower bench
   The ifbuf block bench mirrored IREF through a 12 um diode, so each sink
   carried about 533 uA, four times the mixer's. It now uses the tail's
   48 um diode, and each sink carries the mixer's 133 uA.

Device readings in the block benches
   The bias and ifbuf block benches read replica and sink currents from
   devices by name, which an extracted leaf renames. They now read only
   pins and labelled nets (the supply current of each state, the IF level
   against the sink's largest VDSAT over the corners).

Metal 4 pitch at a turn
   The top level's first draw put two via4 of RLP 1.54 um apart and the
   horizontal wires of EN1 and VCMRF 1.2 um apart on one height. A jog
   shorter than two via4 pitches now stays on metal 4, and VCMRF has a
   height of its own.

Read-back of held segments
   The benches hold each LO gate resistor at 20 kOhm in all while the gate
   bias settles, each of its 32 segments in proportion to its own value.
   On a mismatch sample the segments differ, so a segment's share is no
   round number, and ngspice echoes it with seven significant digits, which
   the read-back refused (620.301 against 620.3010231969572 Ohm). Every
   isolation sample failed on it. A held value is now given in six
   significant digits, and tcltest case hold_chains-1.4 holds such a chain.

Run time of the whole mixer extracted
   The first drawing of the leaves extracted to 964 MOS fingers in the
   whole mixer, 130 of them dummies, against about 420 devices with only
   the core drawn. ngspice's time goes almost all into the transistors
   (taking the 130 dummies out of a 20 ns transient by hand cut it by a
   fifth), and the benches ran four to five times slower. At tt, with four
   to six runs sharing the machine, ps showed about 8 minutes of CPU for
   the iip3 bench, 7 for the trim bench and nearly 10 for the pair's iq
   bench as each ended, so a CI run would have passed its 120 minutes. The
   tail's units are now single 16 um fingers with dummies at the row ends
   only (352 fingers to 115), the IF followers and sinks have half as many
   fingers (88 to 44), and the bias's mirrors and hold sources take 16 to
   20 um fingers (172 to 115). The whole mixer extracts to 626 MOS fingers.

Memory of eight runs
   The whole mixer extracted has about 3,500 nodes, and a bench that kept
   every vector of its transients took up to 2.6 GB (the trim bench at tt).
   Eight runs at once with other runs beside them came within a few GB of
   the machine's 23 GB. A transient now keeps only the vectors that it
   writes, and a run of the power bench takes 0.7 GB with the same figures.

Names of a drawn parent
   Extracted flat with its leaves, the top level names a leaf's inner net
   INSTANCE_NET (xcore_v1p) and numbers every device. Every bench finds its
   devices by their connections and its inner nets in either form
   (``sukhet::netlist``), so the schematic, a leaf extracted alone and the
   whole mixer extracted all run the same benches.

Model, sequencer and flow
-------------------------

Slow block runs under signoff
   The model bench's block runs first swept the pair and quad gates with
   .dc. Under signoff they took about 8 s per code at tt against 0.5 s by
   hand, and at ff_cold over 2 min per code, so the bench ran out of time
   there. signoff's .spiceinit sets ngbehavior=hsa, under which every .dc
   point is solved afresh. At tt that costs an operating point per point,
   and at ff_cold each of them fails Newton and gmin stepping and needs
   source stepping. The sweeps are now slow transients on a 10 us ramp
   (``benches/model/blocks.spice``), which carry each point over from the
   last. At tt they give the same gm and isat to 1e-6 and VSW within 1 %,
   and at ff_cold they take about 7 s per code.

Mismatch draws of the block runs
   On 30 mismatch samples at tt the model bench's error_db spread from 0.00
   to 0.93 dB, and the model's test-mode gain missed the transistors' by up
   to 0.7 dB, against 0.003 dB without mismatch. A sample draws each
   device's mismatch in the order of the netlist, and the block fixture
   held fewer leaves in another order, so its devices were not those of the
   whole mixer (11 mV apart in the threshold of one quad finger). The
   block fixture now holds every leaf in the top level's order, and the
   same finger agrees within 0.05 mV, the rest being its bias. On the worst
   sample error_db fell from 0.93 to 0.29 dB.

LO pin conductance under mismatch
   Six of the 30 samples stopped in the model bench, because the LO pin's
   load read a conductance of about -1.3 uS at 855 MHz, which the parallel
   RC fit refuses. The model takes only the pin's capacitance, so the bench
   now reads that alone from the susceptance.

Two compiles of the model at once
   ``make model-records`` and ``make model-trim`` started together each
   compiled the model, and signoff found no OSDI file while the other
   compile was writing it, so every run of one target failed. The model is
   now a file target, compiled beside its target and then moved.

Model gain above the transistors
   The model reads 0.43 dB above the extracted transistors at tt and code 3
   (0.28 dB before the quad moved into its wells, whose capacitance takes a
   further share of the RF current at V1). It carries no share of the RF
   current lost to the V1 nodes at 900 MHz. A
   one-off block run with the quad held showed the core's output current
   1.6 dB lower at 900 MHz than at 1 MHz, but that includes the quad drains'
   capacitance, which sees the IF and not the RF when the quad switches, so
   no RF pole was fitted from it. The agreement row is met without one.

Model IIP3 above the transistors
   The model's compression is the transconductor's tanh alone, fitted to the
   third-order term of the pair's DC characteristic with the quad held. The
   quad's own IM3 and the V1 swing are not in it, so its IIP3 reads well
   above the iip3 bench's (doc/model_records.rst). The long records of IIP3
   and P1dB are the transconductor's, and say so.

Reset in the co-simulation
   With rst_n held low from time zero, Icarus inside d_cosim saw no falling
   edge, so the step stayed unknown and the outputs sat at mid-rail once
   test_in rose. The code-step bench starts rst_n high and pulls it low at
   100 ns. The logic bench starts rst_n low in plain Icarus, where the
   reset takes, and checks every output for unknowns.

Unknown outputs in Icarus
   ``$isunknown`` read true for a known 0 in both Icarus versions on the
   build machine (13.0 and 12.0), so the logic bench tests for unknowns
   with a reduction XOR compared against 1'bx.

The I/Q pair
------------

The pair puts two mixers, exactly as signed off, on one divide-by-two LO
divider (``cells/sukhet_lodiv.spice``, ``cells/sukhet_iq.spice``). Two CML
latches with res_high_po loads and mirrored tails divide LO2: the master
tracks while LO2P is high and gives I, the slave tracks while LO2N is high
and gives Q, and the slave's output returns crossed to the master's input.
IREF_D drops about 0.29 V across a resistor on top of the tail's diode, so
the clock gates sit that far above the tail gates and each tail keeps its
VDS at every corner. Each latch output drives one LO pin through its own
driver: a 100 fF coupling capacitor into a self-biased unit inverter (4 um
and 8 um at 0.15 um), two more stages of two units each, and a 167 fF
series MIM capacitor to the pin, with 20 kOhm from the pin to VSS. The series
capacitor divides the rail-to-rail square with the 185 fF pin load of the
signed-off mixer and 15 fF of route to about 0.41 V peak per side at
1.8 V, so the swing follows VDD. TEST pulls the tail gates to VSS, which
stops both latches, and pulls each driver's first gate to VSS, which parks
its output at VDD. The divider has a supply pin of its own, VDDLO, so its
switching current stays off the mixers' supply and its power can be read
alone.

Driver at a rail at the operating point
   The first driver had a NAND with TEST as its second stage and stages of
   different widths. At the balanced operating point the first stage sat at
   its trip level, 0.872 V at tt, but the next stages trip elsewhere (a
   0.42 um NMOS inverter trips at 0.883 V and a 6 um one at 0.838 V, from
   the narrow-width shift of the kit's threshold), and the chain's gain took
   the output to VDD. The series capacitor then started 0.9 V away from its
   running charge, which is the start-up fault that the balanced operating
   point is there to avoid. Every stage is now built of one unit inverter,
   so all three trip at one level at every corner, and TEST parks the
   driver at its first gate instead of through a NAND. The iq bench prints the largest difference between a driver's
   output and its first gate at the operating point (driver_op_spread_mv).

Offset left by restoring the pin bias resistors
   With 100 kOhm from each pin to VSS, restoring the pin resistors from the
   20 kOhm of the settling phase left the pins 3 to 13 mV off VSS and the
   gates up to 8.9 mV off VCMLO at tt (a one-off iq run, not kept). At
   20 kOhm each pin carries a tilt of a few percent at the LO rate, and the
   part of it present at the instant of the restore stays as an offset,
   which the drawn resistor then lets decay over tens of ns. The pin
   resistors are now 20 kOhm as drawn, which leaves a high-pass corner near
   22 MHz against the 855 MHz LO and settles a pin in about 8 ns after TEST
   falls. The pins then sit within 1 mV of VSS and the gates within about
   6 mV of VCMLO in the measurement window at tt, ss_hot and ff_cold. The
   gates' remainder is the same effect on the mixers' own 1 MOhm gate
   resistors, which the pair does not change.

I/Q phase error under mismatch
   The first whole run of the pair, with a 1 um unit inverter in the
   drivers, met every row, but under 30 fixed-seed mismatch samples at tt
   the IF phase error spread by 1.87 degrees sigma and the worst sample's
   image rejection was 26.9 dB, against 25 dB. The plan had expected the
   two mixers' gain mismatch to dominate. The LO at the pins, read from the
   same samples, spread by 1.44 degrees, so the divider and its drivers
   set most of it, and the mixers' IF paths add about 1.2 degrees. One-off
   decks of the divider alone into 200 fF pin loads, 30 seeds of the kit's
   mismatch at tt each (not kept), gave a sigma of 1.41 degrees at the pins
   with the 1 um unit, 0.94 with a 2 um unit, 1.34 with the first stage
   doubled in 1 um units, 1.58 with the latch devices doubled, and 0.74
   with a 4 um unit, so the first stage's narrow devices set it, not the
   latches. The unit is now 4 um and 8 um (stages of one, two and two
   units), with a 100 fF coupling capacitor, which costs about 0.8 mW.
   With it the pair's whole run in CI (``signoff run
   signoff/sukhet_iq.toml``, both cores extracted, the other leaves and
   the divider schematic) gives a phase error of 0.65 degree sigma over
   the 30 samples and a worst sample of 32.4 dB.

LO duty cycle at the pins
   Each LO pin spends 44.8 % of the period above its mean at ss_cold and
   47 to 48.5 % at the other corners (the iq bench's duty figures). With
   the 1 um unit it was 49.8 % at ss_hot and 47.6 % at ff_cold in one-off
   runs. The CML output rises through its load resistor and falls on the
   tail current, so its edges are not alike, and the self-biased first
   stage switches where the waveform crosses its own mean, not at the half
   period. The P and N chains of a mixer are alike, so the differential LO
   keeps its symmetry and the I/Q balance is untouched, but both gates of
   a mixer sit low together for a few percent of the period. The
   conversion gain and the prediction error at ss_cold do not show it
   (7.09 dB at 27 C, +0.150 dB). The duty is printed and holds no row.
   Cross-coupling the first stages of a mixer's two chains may restore it.
   That was not tried.

Wrong sideband read as good
   The pair's phase error was taken as the magnitude of the IF phase
   difference less 90 degrees, so a pair with Q's LO pins crossed read the
   same 0.003 degree and 105 dB as a good one. The error is now the phase of
   IFI less the phase of IFQ, less the wanted sideband's -90 degrees, with
   its sign. The crossed pair then reads -179.997 degrees and -91.6 dB and
   misses both rows (doc/sideband.rst).

A landing over its time limit
   With the whole mixer drawn, CI took 69 minutes and 378 CPU minutes on
   eight cores, and on a landing machine it passed its 120 minutes. A run
   of the pair held 2.3 GB, of which the sixteen .ac plots of the trim
   search held 1.3 GB, so the pair ran on six cores, and the divider's edge
   counts and its fault reran whole-pair transients. The trim search now
   saves only the nodes that it reads and drops each plot (0.94 GB a pair
   run), the divider bench runs the divider alone, and the step and holds
   come from the checks below. CI still takes 45 minutes and 296 CPU
   minutes, over its limits, and stays in signoff/pending
   (doc/cpu_time.rst).

Transient steps and holds
   The pair's transients run at 20 ps, the largest step that passes the
   check in doc/iq_step.rst, with the bias resistors held for 40 ns, the
   shortest hold that passes the check in doc/iq_settle.rst. The mixer's
   conversion transients run at 20 ps (doc/mixer_step.rst). Its LO
   transients, which read the gate peak, keep 5 ps, because in a run of the
   power bench at 20, 10 and 5 ps the headroom read 192.0, 192.9 and 188.5
   mV, and they keep the 80 ns hold, because 40 ns moved the headroom by
   7.4 mV and the code-7 IIP3 by 0.12 dB (doc/mixer_settle.rst). All the
   checks were made on the whole mixer drawn and extracted. The pair's
   headroom figures are printed at 20 ps and hold no row. With the 40 ns
   hold its gates sit up to 15.7 mV off VCMLO in the window (6.8 mV with
   80 ns) and its printed gate peak below VDD reads up to 9 mV less, while
   the gains, phase error and imbalance stay within the check's limits. The iip3 bench
   keeps 20 ps, where IM3 moves 0.014 dB when the step is halved, but its
   pair 1 margins read 4.3 and 6.7 mV lower at 10 ps (doc/iip3_step.rst),
   so the margin rows are a few mV optimistic. They keep 38 mV over their
   limit at ss_hot, and the item stays in signoff/pending.

Departures from the architecture
--------------------------------

* The leg ratio r is 5/41 = 0.122, not 0.157, and the units are 36 um by
  0.2 um. The tail units are 16 um by 0.5 um.
* CFIX is 0.47 dB, taken from the whole mixer drawn and extracted (doc/trim.rst).
* The LO coupling capacitor divides the LO with the 150 um quad gates to
  about 0.21 V of settled amplitude on each gate at ss_hot.
* The ceiling of the VCMLO generator is the headroom of its hold source,
  not a separate clamp (see the VCMLO generator above).
* A sweep bench records the conversion gain at every code in both settings,
  and the test-mode gain of the gain setting. It has no row, so
  ``signoff run`` leaves it out, and ``make sweep`` runs it at every corner.
* The model covers the two settings as fitted. Another combination of EN
  scales its transconductance by the enabled units, which no block run
  checks.

Kit checks
----------

* res_high_po makes thermal noise in .noise. A 10.1 kOhm resistor gives
  12.95 nV/rtHz at 1 MHz and 27 C, 1.00 times 4kTR (``make blocks``, the
  resnoise bench at tt).
