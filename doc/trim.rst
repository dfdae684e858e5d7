Trim procedure
==============

The trim sets the tail code at 27 C from test-mode measurements alone. It is
one Tcl procedure, ``sukhet::trim::search``, which the trim, iip3 and noise
benches each run in their own ngspice session.

Procedure
---------

* Set the gain setting (EN = 111, SEL_LIN = 0) and TEST = 1.
* For each code from 0 to 7, measure the gain from the RF pins to the IF pins
  at 1 MHz with POL = 0 and with POL = 1. The two gains have opposite signs,
  so the test-mode gain is the mean of their magnitudes.
* The prediction of each code is its test-mode gain in dB, less 3.92 dB for
  the switching function, less CFIX.
* Pick the code whose prediction is nearest 7.0 dB. A tie within 1e-9 dB goes
  to the lower code.
* Return to TEST = 0 and POL = 0 at the chosen code.

In test mode the held-high quad gate is pulled to VDD and the held-low gate
to VSS. VDD is near the gate voltage that the switching quad reaches at the
LO peak, so the static quad has the headroom of the switching one.

The benches measure by .ac, so they need no settling time. The wait from a
tester strobe to the measurement is not stated yet, because the code-step
transient through the sequencer is not built.

CFIX
----

CFIX is a positive loss, test-mode gain less 3.92 dB less conversion gain,
taken at typical and code 3. The committed constant is **0.19 dB**, in
``tcl/sukhet/trim.tcl``. It comes from the trim bench at tt in
``signoff run signoff/sukhet.toml`` on the schematic, which printed
``cfix_db = 0.1878``. The trim bench prints the same quantity at every
corner, for comparison only, since CFIX is never refitted per corner.

====== ======== =========== ======= ==========
Corner CFIX at  Trimmed     Gain at Prediction
       code 3   code        27 C    error
       (dB)                 (dB)    (dB)
====== ======== =========== ======= ==========
tt     0.19     3           7.15    0.00
ss     0.19     1           6.80    -0.01
ff     0.39     3           6.61    0.20
====== ======== =========== ======= ==========

The ss_cold and ss_hot corners share their 27 C trim, and so do ff_cold and
ff_hot. The table is from the same run. CFIX must be taken again from the
extracted core once the core is drawn.
