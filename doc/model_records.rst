Model records
=============

We ran these records on the Verilog-A model with `make model-records`.
That target runs the model bench at every corner, and each corner's
parameters are the card that the bench fitted there from its block runs
on the extracted core and schematic leaves. Every figure below is the
model's own, except the transistors' IIP3, which comes from the iip3
bench of the last `signoff run signoff/sukhet.toml`.

Conversion gain and IIP3 over the codes
---------------------------------------

Conversion gain from 900 MHz to 45 MHz at -30 dBm, and IIP3 from two
tones of -20 dBm at 900 and 905 MHz, referred to the available power of
one tone.

tt (1.80 V, 27 C, trimmed code 3)
---------------------------------

==== ================= ========== ====================== ==========
Code Gain setting (dB) IIP3 (dBm) Linearity setting (dB) IIP3 (dBm)
==== ================= ========== ====================== ==========
0    5.09              -8.23      -4.36                  3.92
1    5.90              -8.00      -4.09                  4.95
2    6.62              -7.78      -3.87                  5.92
3    7.25              -7.56      -3.69                  6.79
4    7.83              -7.33      -3.54                  7.63
5    8.33              -7.12      -3.42                  8.35
6    8.79              -6.91      -3.32                  9.00
7    9.20              -6.71      -3.24                  9.57
==== ================= ========== ====================== ==========

ss_cold (1.62 V, -40 C, trimmed code 2)
---------------------------------------

==== ================= ========== ====================== ==========
Code Gain setting (dB) IIP3 (dBm) Linearity setting (dB) IIP3 (dBm)
==== ================= ========== ====================== ==========
0    7.13              -8.92      -3.53                  4.57
1    7.90              -8.67      -3.30                  5.59
2    8.59              -8.42      -3.11                  6.52
3    9.18              -8.17      -2.96                  7.33
4    9.75              -7.92      -2.83                  8.05
5    10.22             -7.69      -2.73                  8.63
6    10.66             -7.46      -2.65                  9.07
7    11.04             -7.23      -2.59                  9.38
==== ================= ========== ====================== ==========

ss_hot (1.62 V, 85 C, trimmed code 2)
-------------------------------------

==== ================= ========== ====================== ==========
Code Gain setting (dB) IIP3 (dBm) Linearity setting (dB) IIP3 (dBm)
==== ================= ========== ====================== ==========
0    5.04              -7.41      -4.54                  5.00
1    5.85              -7.17      -4.30                  5.98
2    6.59              -6.94      -4.10                  6.85
3    7.21              -6.71      -3.96                  7.57
4    7.80              -6.48      -3.86                  8.08
5    8.29              -6.27      -3.80                  8.37
6    8.74              -6.07      -3.77                  8.33
7    9.12              -6.05      -3.77                  8.05
==== ================= ========== ====================== ==========

ff_cold (1.98 V, -40 C, trimmed code 5)
---------------------------------------

==== ================= ========== ====================== ==========
Code Gain setting (dB) IIP3 (dBm) Linearity setting (dB) IIP3 (dBm)
==== ================= ========== ====================== ==========
0    5.04              -9.09      -4.20                  2.43
1    5.85              -8.88      -3.91                  3.44
2    6.56              -8.68      -3.68                  4.38
3    7.19              -8.48      -3.48                  5.25
4    7.77              -8.28      -3.30                  6.09
5    8.28              -8.08      -3.16                  7.57
6    8.74              -7.89      -3.04                  8.32
7    9.16              -7.70      -2.94                  9.03
==== ================= ========== ====================== ==========

ff_hot (1.98 V, 85 C, trimmed code 5)
-------------------------------------

==== ================= ========== ====================== ==========
Code Gain setting (dB) IIP3 (dBm) Linearity setting (dB) IIP3 (dBm)
==== ================= ========== ====================== ==========
0    2.87              -7.50      -5.28                  2.96
1    3.72              -7.31      -4.96                  3.93
2    4.47              -7.13      -4.70                  4.85
3    5.13              -6.95      -4.49                  5.73
4    5.74              -6.77      -4.32                  6.54
5    6.27              -6.59      -4.18                  7.28
6    6.75              -6.41      -4.06                  7.97
7    7.19              -6.25      -3.97                  8.59
==== ================= ========== ====================== ==========

Against the transistors
-----------------------

The model bench's error_db is the model's conversion gain less the
transistors' at the trimmed code. The transistors' IIP3 is the iip3
bench's (linearity setting, trimmed code, schematic leaves and extracted
core). The model's IIP3 comes from the transconductor's tanh compression
alone, because the quad's and the V1 node's own IM3 are not in it, so it
reads high.

======= ==== ============= ================ ===================== ===============
Corner  Code error_db (dB) Model IIP3 (dBm) Transistor IIP3 (dBm) Difference (dB)
======= ==== ============= ================ ===================== ===============
tt      3    +0.27         6.79             4.94                  +1.85
ss_cold 2    +0.29         6.52             4.61                  +1.91
ss_hot  2    +0.31         6.85             4.93                  +1.92
ff_cold 5    +0.22         7.57             4.76                  +2.81
ff_hot  5    +0.17         7.28             5.35                  +1.94
======= ==== ============= ================ ===================== ===============

Input 1 dB compression
----------------------

Single 900 MHz tone at tt and code 3, stepped by 2 dB from -40 dBm of
available power.

========= ==================== ================
Setting   Gain at -40 dBm (dB) Input P1dB (dBm)
========= ==================== ================
gain      7.30                 -17.5
linearity -3.69                -2.2
========= ==================== ================

Two-tone spectrum
-----------------

Two tones of -20 dBm at 900 and 905 MHz, tt, linearity setting, code 3,
1 us after 0.2 us of settling, in 1 MHz bins
(doc/data/model_spectrum.csv). The wanted tones lie at 45 and 50 MHz and
IM3 at 40 and 55 MHz, IM3 -54.1 and -53.5 dBc, so IIP3 is 6.74 dBm.

