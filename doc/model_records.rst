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
0    5.29              -8.17      -4.56                  3.86
1    6.10              -7.94      -4.27                  4.86
2    6.81              -7.72      -4.02                  5.79
3    7.44              -7.50      -3.82                  6.64
4    8.01              -7.29      -3.64                  7.43
5    8.52              -7.08      -3.49                  8.16
6    8.99              -6.88      -3.35                  8.83
7    9.41              -6.69      -3.24                  9.46
==== ================= ========== ====================== ==========

ss_cold (1.62 V, -40 C, trimmed code 2)
---------------------------------------

==== ================= ========== ====================== ==========
Code Gain setting (dB) IIP3 (dBm) Linearity setting (dB) IIP3 (dBm)
==== ================= ========== ====================== ==========
0    7.25              -8.92      -3.66                  4.31
1    8.02              -8.68      -3.40                  5.33
2    8.72              -8.45      -3.18                  6.27
3    9.33              -8.22      -2.99                  7.12
4    9.88              -8.00      -2.83                  7.91
5    10.38             -7.78      -2.71                  8.60
6    10.83             -7.58      -2.60                  9.24
7    11.24             -7.38      -2.50                  9.79
==== ================= ========== ====================== ==========

ss_hot (1.62 V, 85 C, trimmed code 2)
-------------------------------------

==== ================= ========== ====================== ==========
Code Gain setting (dB) IIP3 (dBm) Linearity setting (dB) IIP3 (dBm)
==== ================= ========== ====================== ==========
0    5.20              -7.31      -4.61                  4.82
1    6.02              -7.09      -4.33                  5.81
2    6.75              -6.87      -4.09                  6.71
3    7.39              -6.66      -3.91                  7.52
4    7.98              -6.46      -3.75                  8.26
5    8.50              -6.27      -3.63                  8.88
6    8.97              -6.09      -3.54                  9.40
7    9.40              -5.90      -3.46                  9.73
==== ================= ========== ====================== ==========

ff_cold (1.98 V, -40 C, trimmed code 5)
---------------------------------------

==== ================= ========== ====================== ==========
Code Gain setting (dB) IIP3 (dBm) Linearity setting (dB) IIP3 (dBm)
==== ================= ========== ====================== ==========
0    5.30              -9.09      -4.48                  2.53
1    6.09              -8.88      -4.18                  3.63
2    6.80              -8.66      -3.92                  4.56
3    7.42              -8.46      -3.71                  5.42
4    7.98              -8.26      -3.53                  6.22
5    8.49              -8.06      -3.37                  6.98
6    8.95              -7.87      -3.23                  7.51
7    9.37              -7.68      -3.10                  8.15
==== ================= ========== ====================== ==========

ff_hot (1.98 V, 85 C, trimmed code 5)
-------------------------------------

==== ================= ========== ====================== ==========
Code Gain setting (dB) IIP3 (dBm) Linearity setting (dB) IIP3 (dBm)
==== ================= ========== ====================== ==========
0    3.22              -7.45      -5.54                  3.16
1    4.04              -7.25      -5.21                  4.10
2    4.77              -7.05      -4.94                  4.98
3    5.42              -6.86      -4.71                  5.79
4    6.01              -6.67      -4.51                  6.55
5    6.54              -6.49      -4.34                  7.27
6    7.02              -6.31      -4.20                  7.94
7    7.46              -6.13      -4.07                  8.56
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
tt      3    +0.43         6.64             4.88                  +1.75
ss_cold 2    +0.46         6.27             4.31                  +1.97
ss_hot  2    +0.57         6.71             4.83                  +1.89
ff_cold 5    +0.32         6.98             5.10                  +1.87
ff_hot  5    +0.35         7.27             5.58                  +1.68
======= ==== ============= ================ ===================== ===============

Input 1 dB compression
----------------------

Single 900 MHz tone at tt and code 3, stepped by 2 dB from -40 dBm of
available power.

========= ==================== ================
Setting   Gain at -40 dBm (dB) Input P1dB (dBm)
========= ==================== ================
gain      7.49                 -17.5
linearity -3.82                -2.4
========= ==================== ================

Two-tone spectrum
-----------------

Two tones of -20 dBm at 900 and 905 MHz, tt, linearity setting, code 3,
1 us after 0.2 us of settling, in 1 MHz bins
(doc/data/model_spectrum.csv). The wanted tones lie at 45 and 50 MHz and
IM3 at 40 and 55 MHz, IM3 -53.8 and -53.2 dBc, so IIP3 is 6.59 dBm.

