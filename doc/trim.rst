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
to VSS. The switching quad's gate peak lies a little below VDD in the gain
setting (0.07 to 0.37 V at code 7 over the corners), so the static quad has
at least the headroom of the switching one.

The benches measure by .ac, so they need no settling time. The wait from a
tester strobe to the measurement is not stated yet, because the code-step
transient through the sequencer is not built.

CFIX
----

CFIX is a positive loss, test-mode gain less 3.92 dB less conversion gain,
taken at typical and code 3 on the extracted core. The committed constant
is **0.44 dB**, in ``tcl/sukhet/trim.tcl``. It comes from the trim bench at
tt in ``signoff run signoff/sukhet.toml`` with the core extracted from its
layout, which printed ``cfix_db = 0.4355``. The schematic core had given
0.19 dB. The trim bench prints the same quantity at every corner, for
comparison only, since CFIX is never refitted per corner.

====== ======== =========== ======= ==========
Corner CFIX at  Trimmed     Gain at Prediction
       code 3   code        27 C    error
       (dB)                 (dB)    (dB)
====== ======== =========== ======= ==========
tt     0.44     3           6.98    -0.005
ss     0.48     2           7.19    0.040
ff     0.36     5           6.99    -0.063
====== ======== =========== ======= ==========

The ss_cold and ss_hot corners share their 27 C trim, and so do ff_cold and
ff_hot. The table is from the CI run, ``signoff run signoff/sukhet.toml``,
with the core extracted. Held at the corner's own temperature the trimmed
gain is 8.29 dB at ss_cold, 6.28 dB at ss_hot, 8.05 dB at ff_cold and
6.10 dB at ff_hot. Under 30 fixed-seed mismatch samples at tt the trim
picks code 3 in 29 samples and code 4 in one, and the trimmed gain has a
sigma of 0.13 dB (doc/mismatch.rst, ``make mismatch``).
