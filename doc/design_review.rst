Design review
=============

The plan was reviewed before design work by working concrete cases through
it at the worst corners. Each finding below changed the plan. The table gives
the failing case, its severity, the fix (or the reason for none) and the test
or run that covers it, with the state of the schematic today. Figures are
from ``signoff run signoff/sukhet.toml`` on the schematic unless the row says
otherwise.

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
     - The iip3 bench at every corner prints the pair's saturation margin at
       the RF peak (lowest 0.13 V, ss_hot) and VDD less VCMLO (lowest
       0.065 V, ss_hot).
   * - DR-3
     - The IF follower and its sink run out of headroom at ss_cold and
       code 7, so the top codes lose gain and the span shrinks.
     - serious
     - LVT follower with L = 0.5 um, RG drop held near 0.65 V, and a
       headroom stack that leaves the sink its VDSAT plus 0.1 V.
     - The codes bench prints the sink margin at code 7: 0.32 V at tt,
       0.11 V at ss_cold and 0.06 V at ss_hot. The codes bench was run at
       ss_cold by ``signoff sim``. The trim_span row is still missed at
       ss_cold and ss_hot and is listed as open.
   * - DR-4
     - IIP3 has no margin at the cold corners, where the trim picks a low code
       and cold mobility lowers the overdrive.
     - serious
     - Pair 1 carries res_high_po degeneration, and IIP3 is budgeted at
       ss_cold at the lowest code that the trim picks, quad included.
     - The iip3 row at every corner. The iip3 bench was run at ss_cold by
       ``signoff sim``: 6.04 dBm at code 1.
   * - DR-5
     - Gate-switched tail legs drop the mirror line for tens of microseconds
       at a code change.
     - moderate
     - Every binary leg is switched in its drain with its gate on the
       reference line (``sukhet_tail``).
     - A transient that steps code and POL through the sequencer at ss_cold.
       Not built yet, because the sequencer is not built. Listed as open.
   * - DR-6
     - The trim range is lopsided about code 4, and the step and span limits
       hold together only for a gain exponent between 0.55 and 0.7.
     - moderate
     - Design centre at code 3 and r = 0.157 (0.158 measured by the tail
       block bench).
     - The codes bench prints the exponent at every corner (table below).
       conversion_gain_typical is met at code 3. The exponent falls below
       0.55 at four corners, and trim_span and trim_step are listed as open.
   * - DR-7
     - The gain chain omits the input divider and over-allocates CFIX.
     - moderate
     - Each coupling capacitor is at least ten times its pair's gate node,
       and CFIX is a positive loss taken from a recorded run.
     - conversion_gain_typical, 7.15 dB at tt. CFIX is 0.19 dB from the
       trim bench at tt (doc/trim.rst). It is to be taken again from the
       extracted core, which is not drawn yet.
   * - DR-8
     - The load resistor's head mismatch alone exceeds the IF offset row
       with a 1 um wide RG.
     - moderate
     - RG and RL are 3 um wide.
     - if_offset with 30 fixed-seed samples at tt: 30.0 mV at 3-sigma, met.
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
       trimmed_gain_over_temperature, prediction_error, model_agreement) are
       judged on the schematic core, because the configuration judges
       schematics and the benches include the schematic top level.
     - serious
     - Not built yet, because the core is not drawn. Once it is, the trim and
       model benches must extract the drawn core in the CI run, instantiate
       that netlist in the top level, fail if it is missing and print the
       source of each figure.
     - The pending list carries the rule under extracted-rows. Until then the
       three trim rows are met only on the schematic.

Gain exponent
-------------

The exponent is the least-squares slope of test-mode gain in dB against
20 log10 of the tail current over the eight codes, from the codes bench.

======== ========
Corner   Exponent
======== ========
tt       0.54
ss_cold  0.47
ss_hot   0.32
ff_cold  0.58
ff_hot   0.53
======== ========
