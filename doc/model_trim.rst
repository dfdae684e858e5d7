Trim over the model's mismatch spread
=====================================

We ran the production trim on the Verilog-A model 999 times with `make
model-trim`. Its parameters are drawn from the 30 cards that the model
bench fitted at tt on fixed-seed mismatch samples of the extracted core
and schematic leaves. Each draw is the samples' mean plus a normal
combination of their deviations (seed 20261225), so parameters that
share devices move together as they did in the samples. Each draw
measures the eight codes in test mode, picks the code whose prediction
is nearest 7.0 dB with CFIX at 0.58 dB, and takes the model's conversion
gain at that code.

The mean card trims to code 3 with 7.415 dB of conversion gain and a
prediction error of -0.435 dB.

======================================== ====== ===== ====== =======
Figure                                   Mean   Sigma Lowest Highest
======================================== ====== ===== ====== =======
Trimmed gain (dB)                        7.427  0.129 7.122  7.737
Prediction error (dB)                    -0.434 0.001 -0.437 -0.432
Test-mode gain at code 3 (dB)            11.478 0.136 11.018 11.826
Model bench error_db of the samples (dB) 0.430  0.049 0.346  0.527
======================================== ====== ===== ====== =======

The last row is the model bench's own error_db, model less extracted
transistors at the trimmed code, on each of the 30 samples.

============ =====
Trimmed code Draws
============ =====
2            3
3            968
4            28
============ =====

