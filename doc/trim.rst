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
gain by 0.1 us after its strobe. To 0.01 dB a code step takes up to 13 us
(code 3 to 4) and a POL step 0.1 us, because pair 2's gate common mode
follows VCMRF through its 2 MOhm bias resistors with a time constant of
about 4 us. The waits above cover the 0.01 dB figures with some margin. The
drain-switched tail legs show none of the mirror collapse that gate
switching would give. The wrap from 7- back to 0+ takes 8.9 us to 0.1 dB,
and the procedure never reads after it.

Arithmetic
----------

For each code the tester has two gains, g+ and g-, of opposite sign.

* Test-mode gain: T = 20 log10((abs(g+) + abs(g-)) / 2), in dB.
* Prediction: P = T - 3.92 dB - CFIX, with CFIX = 0.44 dB.
* Choice: the code whose P lies nearest 7.0 dB. A tie within 1e-9 dB goes
  to the lower code.

The benches run the same arithmetic through one Tcl procedure,
``sukhet::trim::search``, on .ac readings, so they need no waits.

CFIX
----

CFIX is a positive loss, test-mode gain less 3.92 dB less conversion gain,
taken once at typical and code 3 on the extracted core. The committed
constant is 0.44 dB, in ``tcl/sukhet/trim.tcl``. It comes from the trim
bench at tt in ``signoff run signoff/sukhet.toml`` with the core extracted
from its layout, which printed ``cfix_db = 0.4355``. The schematic core had
given 0.19 dB. CFIX is never refitted per corner.

Figures at every corner
-----------------------

.. generated corners begin

.. generated corners end

Under 30 fixed-seed mismatch samples at tt the trim picks code 3 in 29
samples and code 4 in one, and the trimmed gain has a sigma of 0.13 dB
(doc/mismatch.rst, ``make mismatch``). The same trim run on the Verilog-A
model over draws from the spread of its parameters is in
doc/model_trim.rst (``make model-trim``).
