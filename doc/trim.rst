Trim procedure
==============

The tester sets the tail code of each part at 27 C from test-mode readings
alone, with no RF source and no LO. The quad is held static in either
polarity, so the mixer passes a 1 MHz tone straight from the RF pins to the
IF pins with its conversion gain plus 3.92 dB (the switching function's
2/pi) plus CFIX. The sequencer steps the code and the polarity on each
strobe, so the tester needs only the strobe and test_in.

Set-up
------

* Supply 1.8 V, 27 C, IREF 100 uA sourced into the pin.
* Gain setting: EN = 111, SEL_LIN = 0. EN must be set at least 50 us before
  the first reading, because a newly enabled pair's coupling capacitor
  charges through its bias resistor.
* LO pins terminated in 50 Ohm each, with no LO.
* RF: a 1 MHz sine from 50 Ohm per side (100 Ohm differential), at most
  -30 dBm available (28.3 mV differential EMF peak), the level of the
  code-step transient. That is well below the input 1 dB compression of the
  gain setting, about -17 dBm in conversion on the model
  (doc/model_records.rst).
* IF: the next stage's 1 kOhm in parallel with 1 pF on each pin, or a
  load that the tester corrects to it. The reading is the 1 MHz amplitude
  of IFP - IFN over that of RFP - RFN, both at the pins.

Strobes and readings
--------------------

#. Hold rst_n low with the strobe low, then release it. A strobe with
   test_in low does as well, because it clears the step.
#. Raise test_in. The sequencer gives code 0 with POL = 0 (step 0+).
#. Wait 15 us, then read the gain over a whole number of 1 MHz periods.
#. Give a strobe. After a strobe that changes the code (steps 1+ to 7+),
   wait 15 us before reading. After one that changes POL alone (steps 0- to
   7-), wait 1 us.
#. Repeat until all 16 readings are taken, 0+, 0-, 1+ ... 7-.
#. Lower test_in and program the chosen code on code_in. The outputs
   follow code_in at once with TEST and POL low.

The waits come from the code-step transient at ss_cold (doc/code_step.rst,
``make code-step``), in which the sequencer in Icarus drives the transistor
mixer through d_cosim. Every step of the pass is within 0.1 dB of its final
gain by 0.1 us after its strobe. To 0.01 dB a code step takes up to 9.0 us
(code 1 to 2) and a POL step 0.1 us, because pair 2's gate common mode
follows VCMRF through its 2 MOhm bias resistors with a time constant of
about 4 us. The first microsecond after a POL step reads up to 0.6 dB low,
while the newly lifted gate draws VHOLD down and the hold level recovers
within 0.1 us. The waits above cover the 0.01 dB figures with some margin.
The drain-switched tail legs show none of the mirror collapse that gate
switching would give. The wrap from 7- back to 0+ takes 5.2 us to 0.1 dB,
and the procedure never reads after it.

Arithmetic
----------

For each code the tester has two gains, g+ and g-, of opposite sign.

* Test-mode gain: T = 20 log10((abs(g+) + abs(g-)) / 2), in dB.
* Prediction: P = T - 3.92 dB - CFIX, with CFIX = 0.47 dB (see CFIX below).
* Choice: the code whose P lies nearest 7.0 dB. A tie within 1e-9 dB goes
  to the lower code.

The benches run the same arithmetic through one Tcl procedure,
``sukhet::trim::search``, on .ac readings, so they need no waits.

CFIX
----

CFIX is a positive loss, test-mode gain less 3.92 dB less conversion gain,
taken once at typical and code 3, and taken again whenever the mixer's
netlist changes. The committed constant is 0.47 dB, in
``tcl/sukhet/trim.tcl``. It comes from the trim bench at tt in ``signoff
run signoff/sukhet.toml`` with the whole mixer drawn and extracted from its
layout, which printed ``cfix_db = 0.4705``. The extracted core with the
other leaves schematic had given 0.5761 dB, the core before its wells
0.4355 dB, and the schematic core 0.52 dB. The routes of the drawn top
level load the quad's outputs and gates, which lowers the conversion gain
at code 3 by about 0.17 dB at tt and the test-mode gain by about 0.28 dB.
CFIX is never refitted per corner.

Figures at every corner
-----------------------

.. generated corners begin

======= ==== ============== ================== ===================== ================================ ===================
Corner  Code Untrimmed (dB) Trimmed, 27 C (dB) Prediction error (dB) At the corner's temperature (dB) CFIX at code 3 (dB)
======= ==== ============== ================== ===================== ================================ ===================
tt      3    6.84           6.84               +0.002                6.84                             0.47
ss_cold 2    7.65           7.03               +0.091                8.10                             0.54
ss_hot  2    7.65           7.03               +0.091                6.11                             0.54
ff_cold 6    5.74           7.30               -0.074                8.33                             0.42
ff_hot  6    5.74           7.30               -0.074                6.43                             0.42
======= ==== ============== ================== ===================== ================================ ===================

Generated by scripts/datasheet.tcl from the trim bench's logs in
`signoff run signoff/sukhet.toml`, the whole mixer extracted. Each
corner trims at 27 C, so ss_cold and ss_hot share their trim and so do
ff_cold and ff_hot. The last column is printed for comparison only,
because CFIX is never refitted per corner.

.. generated corners end

Under 30 fixed-seed mismatch samples at tt the trim picks code 3 in every
sample, and the trimmed gain has a sigma of 0.12 dB (doc/mismatch.rst,
``make mismatch``). The same trim run on the Verilog-A model over 999 draws
from the spread of its parameters on 30 samples (doc/model_trim.rst,
``make model-trim``) picks code 3 in 968 draws and spreads the trimmed
gain by 0.129 dB sigma. Its prediction error sits at -0.43 dB in every
draw, because the model carries only about 0.15 dB of the 0.58 dB CFIX in
use when that record was made (it has no V1 split, well capacitance or
quad gate capacitance at 900 MHz). The 0.43 dB that it lacks is about the
0.43 dB by which its conversion gain reads above the transistors'.

The I/Q pair
------------

Both mixers of the pair share CODE, TEST and POL, so one code trims both
paths. A separate code for each path would leave up to half a step (about
0.45 dB) of gain imbalance between I and Q. The sequencer is unchanged.

* Set-up as above, with VDD and VDDLO at 1.8 V and IREF_I, IREF_Q and
  IREF_D at 100 uA each. The 1 MHz tone goes into the shared RF pins, and
  the tester reads both IF outputs, IFIP - IFIN and IFQP - IFQN, at every
  step. No LO2 is needed, because TEST stops the divider and parks its
  drivers.
* For each code the tester forms the prediction of each path, P_I and P_Q,
  as above with the same CFIX, and programs the code whose mean
  (P_I + P_Q) / 2 lies nearest 7.0 dB, the lower code on a tie.
* After test_in falls, wait 10 us before the pair is used. The drivers
  leave their parked level at VDD, so each LO pin steps by about 0.4 V and
  returns to VSS through its 20 kOhm resistor within about 40 ns, while the
  quad gate that was held low climbs back to VCMLO through the mixer's
  1 MOhm gate resistor with a time constant of about 0.7 us (the 0.35 pF
  coupling capacitor and the gate node). From about 1.4 V away that is
  about 5 us to 1 mV, worked by hand, and the 10 us wait covers it with
  margin. It was not simulated, because a transient that long on the pair
  takes hours.

The benches run the same arithmetic through ``sukhet::trim::search`` with
both paths given, which picks the code by the mean of the two predictions.

.. generated iq-corners begin

======= ==== ============ ============ ============ ============ ================ ================
Corner  Code I, 27 C (dB) Q, 27 C (dB) I error (dB) Q error (dB) I at corner (dB) Q at corner (dB)
======= ==== ============ ============ ============ ============ ================ ================
tt      3    6.83         6.83         +0.003       +0.003       6.83             6.83
ss_cold 2    6.95         6.95         +0.171       +0.171       7.96             7.96
ss_hot  2    6.95         6.95         +0.171       +0.171       6.02             6.02
ff_cold 6    7.34         7.34         -0.112       -0.112       8.37             8.37
ff_hot  6    7.34         7.34         -0.112       -0.112       6.47             6.47
======= ==== ============ ============ ============ ============ ================ ================

Generated by scripts/iq_datasheet.tcl from the iq bench's logs in
`signoff run signoff/sukhet_iq.toml`, both mixers extracted whole, the
divider schematic. The error is each path's prediction with CFIX = 0.47
dB less its conversion gain at the shared code, both at 27 C.

.. generated iq-corners end
