Trim over the model's mismatch spread
=====================================

We ran the production trim on the Verilog-A model 999 times with `make
model-trim`. Its parameters are drawn from the 30 cards that the model
bench fitted at tt on fixed-seed mismatch samples of the extracted core
and schematic leaves. Each draw is the samples' mean plus a normal
combination of their deviations (seed 20261225), so parameters that
share devices move together as they did in the samples. Each draw
measures the eight codes in test mode, picks the code whose prediction
is nearest 7.0 dB with CFIX at 0.44 dB, and takes the model's conversion
gain at that code.

The mean card trims to code 3 with 7.207 dB of conversion gain and a
prediction error of -0.282 dB.

======================================== ====== ===== ====== =======
Figure                                   Mean   Sigma Lowest Highest
======================================== ====== ===== ====== =======
Trimmed gain (dB)                        7.240  0.145 6.967  7.597
Prediction error (dB)                    -0.282 0.002 -0.287 -0.273
Test-mode gain at code 3 (dB)            11.279 0.154 10.733 11.734
Model bench error_db of the samples (dB) 0.266  0.064 0.106  0.402
======================================== ====== ===== ====== =======

The last row is the model bench's own error_db, model less extracted
transistors at the trimmed code, on each of the 30 samples.

============ =====
Trimmed code Draws
============ =====
2            3
3            928
4            68
============ =====

