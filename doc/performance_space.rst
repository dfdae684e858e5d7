Performance space
=================

Sukhet's control pins choose which of the three transconductor pairs are
connected (EN, 1:2:2 units), which load resistor is used (SEL_LIN) and the
tail current (CODE). The gain and linearity settings are two of the 112
valid words (EN 001 to 111, SEL_LIN 0 and 1, CODE 0 to 7). This page gives
every word's conversion gain, noise figure, IIP3 and supply power on the
transistors, which words keep the headroom that the project's rows ask of
the two settings, and how the space compares with the programmable Gilbert
cell that the technique comes from.

Measurement
-----------

``make space`` runs the space bench (benches/space.tcl) through
``signoff sim signoff/sukhet.toml space`` at tt, one run for each EN and
SEL_LIN with its eight codes, fourteen runs on eight cores, then reruns the
words at the extremes of the space at ss_hot and ff_cold. The core is
extracted from its layout, capacitance only, and the other leaves are
schematics with the estimated wire loads. Every figure is taken at the
word as programmed, without a trim search.

- Conversion gain and supply power come from one transient with 900 MHz RF
  at -30 dBm available and the 855 MHz LO running, at 5 ps. The LO gate
  bias resistors are held at 20 kOhm for the first 80 ns, as in the power
  deck, and the gain, the average supply power and the LO gate peak are
  read over the next IF period (80.02 to 102.24 ns). The conversion bench
  reads its gain from an unsettled run, so its figure at the gain setting
  and code 3 differs slightly from this page's (7.01 against 6.98 dB).
- The DSB noise figure is an estimate, as in the noise bench: the .noise
  factor at 45 MHz with the quad held static (TEST = 1, POL = 0), times
  pi^2/8. ngspice has no periodic noise analysis.
- IIP3 is taken from two tones at 900 and 905 MHz, referred to the
  available power of one tone, read over 100 to 300 ns of a transient at
  20 ps whose gate bias is held for the first 80 ns. The first level is -20 dBm a tone, as in the iip3
  bench, and each further level halves both EMFs (6.02 dB), up to four
  levels. IIP3 is read at the upper of the first two levels between which
  both IM3 products rise 3 +/- 0.3 dB per dB, and the lower level's figure
  is kept as a check (doc/data/space.csv).
- The headroom figures are those of the project's own rows for the two
  settings, with their limits read from signoff/sukhet.toml: the LO gate
  peak below VDD (at least 0 V, from the conversion transient), the
  saturation margin of every enabled pair at the RF peak of the two tones
  at the level where IIP3 is read (at least 0.1 V, lowest over the whole
  run), the held quad's VDS less VDSAT in test mode (at least 0.1 V) and
  the replica mirror's VDS less VDSAT (at least 0 V). A word that misses
  one of them is marked unusable and stays in the table with the figure
  that fails.

What the space shows
--------------------

The figures in this section are from the run of ``make space`` recorded
below. Every one of the 112 words keeps every headroom limit at tt, and the
three words at the extremes keep them at ss_hot and ff_cold as well. No
word shows a starved tail (TAIL lies between 0.168 and 0.193 V over the
space), a replica that does not follow EN (at code 0 VCMRF moves from 1.12
V with pair 1 alone to 0.93 V with all five units, and the replica mirror
keeps 0.42 V or more), or a VCMLO outside the range from the gain setting
at code 0 to the linearity setting at code 7 (0.98 to 1.41 V). No word
needed a design note.

The tail current is set by CODE alone and is shared by the enabled pairs,
so EN changes the pairs' width at a given current, and CODE changes the
current at a given width. The words fall into three groups by EN:

- Pair 1 alone (EN 001), the degenerated unit: gain -5.1 to -3.0 dB,
  IIP3 2.3 to 7.3 dBm, NF 15.3 to 16.1 dB. This is the linearity corner of
  the space, and the linearity setting at code 7 is its highest IIP3.
- Two units (EN 010 or 100), with or without pair 1 (011, 101): gain 2.4
  to 7.1 dB, IIP3 -7.4 to -5.1 dBm, NF 10.6 to 12.3 dB. Pair 1 beside a
  two-unit pair adds 0.3 to 0.5 dB of gain and takes 0.3 to 0.6 dB of
  IIP3. EN 010 and 100 agree within 0.02 dB in gain, NF and IIP3, and so
  do 011 and 101, as the 1:2:2 ratio means.
- Four or five units (EN 110, 111): gain 3.9 to 8.9 dB, IIP3 -9.2 to
  -7.5 dBm, NF 9.1 to 10.6 dB. The wider pairs run at a lower overdrive,
  which gives more transconductance for the current and less linearity.

Within each EN, CODE raises the tail current by 1 + r CODE (1.85 times at
code 7): 4.1 dB more gain and 1.6 dB more IIP3 from code 0 to code 7 with
all five units, 1.4 dB more gain and 4.8 dB more IIP3 with pair 1 alone.
SEL_LIN = 1 exchanges RG for RL, which costs 0.76 to 0.82 dB of gain and
leaves IIP3 within 0.07 dB: at these levels the transconductor, not the
load, sets the linearity. The supply power is 7.20 mW at code 0 and rises
by about 1.5 mW to code 7 at every EN, because the tail current does not
depend on EN; SEL_LIN = 1 adds 0.07 to 0.13 mW.

The run agrees with the sign-off runs where they measure the same word: the
gain setting at code 3 gives 6.98 dB here and 7.01 dB in the conversion
bench, and the linearity setting at code 7 at ss_hot gives an LO gate peak
0.0335 V below VDD, a pair margin of 0.131 V and a replica margin of 0.211
V, as the power and iip3 benches do in the sign-off run (Sukhet,
"Results"). Both IM3 products rose 3 +/- 0.3 dB per dB between two of the
tone levels for every word (IM3 slopes 2.70 to 3.09), and the IIP3 read at
the lower level differs from the one given by at most 0.29 dB.

The space beside the paper
--------------------------

The paper's Table 2 gives the ranges of voltage gain, NF and IIP3 of its
digitally controlled cell at 2.5 GHz in 0.25 um CMOS, from simulation, over
tail currents of 1 to 10 mA, pair widths of 50 to 250 um and load resistors
of 100 Ohm to 2.5 kOhm; its conclusions give 2.5 to 25 mW for the power.
Sukhet's controls span much less: the tail current moves by 1.85 times, the
pairs by one to five units, and the loads by one step, so that every word
keeps the headroom of a 1.8 V stack and the trim's fine steps. Its gain is
measured at the IF pins, after the followers and with a real LO. Its NF
range is nearly the paper's, its IIP3 range reaches 2 dB below the paper's
lowest and 3.7 dB short of its highest, and its gain range is 14 dB wide
against the paper's 16 dB, shifted 4 to 6 dB lower. The power range is
narrow: the supply power rises by about 1.5 mW while the tail current rises
1.85 times, so the tail and the bias that scales with it draw about 1.8 mW
at code 0, and the rest of the 7.2 mW, drawn by the IF followers and the
fixed bias, changes little with the word.

.. generated space-summary begin

==================== ======================== ==============
Figure               Sukhet, usable words, tt Paper, Table 2
==================== ======================== ==============
Conversion gain (dB) -5.14 to 8.92            -1.2 to 15
DSB NF estimate (dB) 9.10 to 16.07            9 to 16
IIP3 (dBm)           -9.24 to 7.27            -7 to 11
Supply power (mW)    7.20 to 8.86             2.5 to 25
==================== ======================== ==============

112 of 112 words are usable at tt, and 0 miss a headroom limit.

Generated by ``make space`` (benches/space.tcl, scripts/space.tcl).

.. generated space-summary end

Extremes at the corners
-----------------------

.. generated space-extremes begin

============ =============== ======= ========= ======= ========== ========== ========
Extreme      EN SEL_LIN CODE Corner  Gain (dB) NF (dB) IIP3 (dBm) Power (mW) Headroom
============ =============== ======= ========= ======= ========== ========== ========
highest gain 111 0 7         tt      8.92      9.10    -7.61      8.73       usable
highest gain 111 0 7         ss_hot  8.70      9.95    -6.92      6.96       usable
highest gain 111 0 7         ff_cold 9.01      8.17    -8.98      10.77      usable
lowest gain  001 1 0         tt      -5.14     16.07   2.34       7.27       usable
lowest gain  001 1 0         ss_hot  -5.35     17.09   3.18       5.73       usable
lowest gain  001 1 0         ff_cold -4.92     14.81   1.10       9.07       usable
highest IIP3 001 1 7         tt      -3.75     15.47   7.27       8.85       usable
highest IIP3 001 1 7         ss_hot  -4.16     16.51   7.12       7.08       usable
highest IIP3 001 1 7         ff_cold -3.47     14.18   6.23       10.88      usable
lowest NF    111 0 7         tt      8.92      9.10    -7.61      8.73       usable
lowest NF    111 0 7         ss_hot  8.70      9.95    -6.92      6.96       usable
lowest NF    111 0 7         ff_cold 9.01      8.17    -8.98      10.77      usable
============ =============== ======= ========= ======= ========== ========== ========

Generated by ``make space`` (benches/space.tcl, scripts/space.tcl).

.. generated space-extremes end

Unusable words
--------------

.. generated space-unusable begin

Every word meets every headroom limit at tt.

Generated by ``make space`` (benches/space.tcl, scripts/space.tcl).

.. generated space-unusable end

Every word at tt
----------------

The headroom columns are the LO gate peak below VDD, the lowest saturation
margin of the enabled pairs, the held quad margin in test mode and the
replica mirror margin, in volts.

.. generated space-words begin

=== ======= ==== ========= ======= ========== ========== =============== =============== ============= =========== ======
EN  SEL_LIN CODE Gain (dB) NF (dB) IIP3 (dBm) Power (mW) LO headroom (V) Pair margin (V) Held quad (V) Replica (V) Usable
=== ======= ==== ========= ======= ========== ========== =============== =============== ============= =========== ======
001 0       0    -4.33     15.93   2.37       7.20       0.474           0.153           0.742         0.591       yes
001 0       1    -4.01     15.79   3.29       7.41       0.437           0.158           0.683         0.566       yes
001 0       2    -3.74     15.68   4.13       7.63       0.397           0.165           0.621         0.539       yes
001 0       3    -3.53     15.59   4.89       7.85       0.362           0.170           0.563         0.516       yes
001 0       4    -3.35     15.51   5.58       8.07       0.323           0.178           0.501         0.490       yes
001 0       5    -3.20     15.45   6.19       8.29       0.290           0.183           0.445         0.468       yes
001 0       6    -3.08     15.39   6.73       8.51       0.254           0.189           0.385         0.444       yes
001 0       7    -2.97     15.34   7.20       8.72       0.223           0.194           0.330         0.423       yes
001 1       0    -5.14     16.07   2.34       7.27       0.446           0.179           0.739         0.591       yes
001 1       1    -4.82     15.93   3.27       7.49       0.407           0.186           0.681         0.566       yes
001 1       2    -4.54     15.82   4.12       7.72       0.364           0.195           0.619         0.539       yes
001 1       3    -4.33     15.72   4.88       7.94       0.328           0.203           0.562         0.516       yes
001 1       4    -4.14     15.64   5.58       8.17       0.286           0.213           0.501         0.490       yes
001 1       5    -3.99     15.57   6.21       8.40       0.252           0.220           0.446         0.468       yes
001 1       6    -3.85     15.52   6.77       8.63       0.214           0.228           0.388         0.444       yes
001 1       7    -3.75     15.47   7.27       8.85       0.182           0.233           0.335         0.423       yes
010 0       0    3.19      12.25   -7.08      7.20       0.572           0.146           0.834         0.722       yes
010 0       1    3.90      12.06   -6.75      7.41       0.543           0.151           0.782         0.708       yes
010 0       2    4.51      11.90   -6.43      7.63       0.512           0.159           0.728         0.693       yes
010 0       3    5.04      11.77   -6.12      7.85       0.484           0.166           0.677         0.680       yes
010 0       4    5.51      11.65   -5.83      8.07       0.453           0.176           0.622         0.666       yes
010 0       5    5.91      11.55   -5.56      8.29       0.427           0.184           0.572         0.654       yes
010 0       6    6.28      11.46   -5.30      8.51       0.398           0.194           0.519         0.641       yes
010 0       7    6.61      11.38   -5.05      8.73       0.373           0.203           0.469         0.630       yes
010 1       0    2.38      12.32   -7.12      7.27       0.543           0.173           0.830         0.722       yes
010 1       1    3.10      12.12   -6.79      7.49       0.511           0.181           0.778         0.708       yes
010 1       2    3.71      11.96   -6.47      7.72       0.477           0.192           0.724         0.693       yes
010 1       3    4.25      11.82   -6.17      7.94       0.447           0.201           0.674         0.680       yes
010 1       4    4.72      11.70   -5.88      8.17       0.413           0.213           0.619         0.666       yes
010 1       5    5.14      11.60   -5.60      8.40       0.385           0.224           0.570         0.654       yes
010 1       6    5.51      11.51   -5.33      8.63       0.354           0.236           0.517         0.641       yes
010 1       7    5.84      11.43   -5.08      8.86       0.326           0.247           0.468         0.630       yes
011 0       0    3.50      11.51   -7.40      7.20       0.586           0.150           0.847         0.741       yes
011 0       1    4.23      11.31   -7.11      7.41       0.557           0.155           0.796         0.727       yes
011 0       2    4.87      11.14   -6.84      7.63       0.526           0.163           0.741         0.712       yes
011 0       3    5.43      10.99   -6.57      7.85       0.499           0.170           0.691         0.700       yes
011 0       4    5.92      10.87   -6.32      8.07       0.468           0.181           0.636         0.686       yes
011 0       5    6.36      10.76   -6.08      8.29       0.442           0.189           0.586         0.675       yes
011 0       6    6.75      10.67   -5.85      8.51       0.414           0.200           0.533         0.662       yes
011 0       7    7.09      10.59   -5.64      8.73       0.388           0.209           0.483         0.651       yes
011 1       0    2.68      11.58   -7.43      7.27       0.556           0.178           0.843         0.741       yes
011 1       1    3.42      11.37   -7.14      7.49       0.525           0.186           0.791         0.727       yes
011 1       2    4.07      11.20   -6.87      7.72       0.491           0.197           0.737         0.712       yes
011 1       3    4.63      11.05   -6.61      7.94       0.462           0.206           0.687         0.700       yes
011 1       4    5.13      10.92   -6.36      8.17       0.428           0.219           0.633         0.686       yes
011 1       5    5.57      10.81   -6.11      8.40       0.400           0.230           0.583         0.675       yes
011 1       6    5.97      10.72   -5.89      8.63       0.369           0.243           0.531         0.662       yes
011 1       7    6.32      10.64   -5.67      8.86       0.342           0.254           0.482         0.651       yes
100 0       0    3.20      12.24   -7.08      7.20       0.572           0.144           0.834         0.722       yes
100 0       1    3.90      12.05   -6.75      7.41       0.543           0.151           0.782         0.708       yes
100 0       2    4.52      11.90   -6.44      7.63       0.512           0.159           0.728         0.693       yes
100 0       3    5.04      11.76   -6.13      7.85       0.484           0.166           0.677         0.680       yes
100 0       4    5.51      11.64   -5.84      8.07       0.453           0.176           0.622         0.666       yes
100 0       5    5.92      11.54   -5.56      8.29       0.427           0.184           0.572         0.654       yes
100 0       6    6.29      11.46   -5.30      8.51       0.398           0.194           0.519         0.641       yes
100 0       7    6.62      11.38   -5.06      8.73       0.373           0.203           0.469         0.630       yes
100 1       0    2.39      12.31   -7.12      7.27       0.543           0.172           0.830         0.722       yes
100 1       1    3.10      12.11   -6.80      7.49       0.511           0.181           0.778         0.708       yes
100 1       2    3.72      11.95   -6.48      7.72       0.477           0.192           0.724         0.693       yes
100 1       3    4.25      11.81   -6.18      7.94       0.447           0.201           0.674         0.680       yes
100 1       4    4.73      11.70   -5.89      8.17       0.413           0.214           0.619         0.666       yes
100 1       5    5.15      11.59   -5.61      8.40       0.385           0.224           0.570         0.654       yes
100 1       6    5.52      11.50   -5.34      8.63       0.354           0.237           0.517         0.641       yes
100 1       7    5.85      11.42   -5.09      8.86       0.326           0.248           0.468         0.630       yes
101 0       0    3.51      11.50   -7.41      7.20       0.586           0.150           0.847         0.741       yes
101 0       1    4.25      11.30   -7.12      7.41       0.557           0.156           0.796         0.727       yes
101 0       2    4.89      11.13   -6.85      7.63       0.526           0.164           0.741         0.712       yes
101 0       3    5.44      10.98   -6.58      7.85       0.499           0.171           0.691         0.700       yes
101 0       4    5.94      10.86   -6.34      8.07       0.468           0.181           0.636         0.686       yes
101 0       5    6.37      10.75   -6.09      8.29       0.442           0.190           0.586         0.675       yes
101 0       6    6.76      10.66   -5.87      8.51       0.414           0.201           0.533         0.662       yes
101 0       7    7.11      10.58   -5.66      8.73       0.388           0.210           0.483         0.651       yes
101 1       0    2.70      11.57   -7.44      7.27       0.556           0.178           0.843         0.741       yes
101 1       1    3.44      11.36   -7.16      7.49       0.525           0.186           0.791         0.727       yes
101 1       2    4.08      11.18   -6.89      7.72       0.491           0.197           0.737         0.712       yes
101 1       3    4.64      11.04   -6.62      7.94       0.462           0.207           0.687         0.700       yes
101 1       4    5.15      10.91   -6.37      8.17       0.428           0.220           0.633         0.686       yes
101 1       5    5.59      10.80   -6.13      8.40       0.400           0.230           0.583         0.675       yes
101 1       6    5.98      10.71   -5.90      8.63       0.369           0.243           0.531         0.662       yes
101 1       7    6.34      10.62   -5.68      8.86       0.342           0.254           0.482         0.651       yes
110 0       0    4.73      10.56   -9.17      7.20       0.604           0.214           0.864         0.765       yes
110 0       1    5.55      10.32   -8.91      7.41       0.576           0.226           0.813         0.752       yes
110 0       2    6.26      10.12   -8.67      7.63       0.546           0.239           0.759         0.738       yes
110 0       3    6.88      9.96    -8.43      7.85       0.519           0.245           0.709         0.727       yes
110 0       4    7.44      9.81    -7.94      8.07       0.489           0.184           0.655         0.714       yes
110 0       5    7.93      9.68    -7.79      8.29       0.463           0.193           0.606         0.704       yes
110 0       6    8.38      9.57    -7.65      8.51       0.435           0.204           0.553         0.692       yes
110 0       7    8.78      9.47    -7.51      8.73       0.411           0.213           0.504         0.682       yes
110 1       0    3.92      10.62   -9.20      7.26       0.574           0.243           0.859         0.765       yes
110 1       1    4.74      10.38   -8.94      7.49       0.543           0.257           0.809         0.752       yes
110 1       2    5.45      10.17   -8.70      7.72       0.510           0.273           0.755         0.738       yes
110 1       3    6.08      10.00   -8.47      7.94       0.481           0.281           0.706         0.727       yes
110 1       4    6.65      9.86    -7.97      8.17       0.449           0.223           0.652         0.714       yes
110 1       5    7.15      9.73    -7.82      8.40       0.421           0.234           0.603         0.704       yes
110 1       6    7.60      9.61    -7.67      8.63       0.390           0.247           0.551         0.692       yes
110 1       7    8.01      9.51    -7.54      8.85       0.363           0.259           0.503         0.682       yes
111 0       0    4.80      10.22   -9.21      7.20       0.611           0.217           0.870         0.774       yes
111 0       1    5.62      9.98    -8.97      7.41       0.583           0.229           0.819         0.761       yes
111 0       2    6.35      9.77    -8.74      7.63       0.552           0.241           0.766         0.748       yes
111 0       3    6.98      9.59    -8.52      7.85       0.526           0.248           0.716         0.736       yes
111 0       4    7.55      9.44    -8.33      8.07       0.496           0.257           0.662         0.724       yes
111 0       5    8.05      9.31    -7.87      8.29       0.470           0.196           0.612         0.713       yes
111 0       6    8.51      9.20    -7.74      8.51       0.442           0.208           0.560         0.702       yes
111 0       7    8.92      9.10    -7.61      8.73       0.418           0.218           0.511         0.692       yes
111 1       0    3.98      10.29   -9.24      7.27       0.580           0.246           0.865         0.774       yes
111 1       1    4.81      10.03   -9.00      7.49       0.550           0.260           0.815         0.761       yes
111 1       2    5.54      9.82    -8.77      7.72       0.517           0.275           0.761         0.748       yes
111 1       3    6.18      9.64    -8.55      7.94       0.488           0.284           0.712         0.736       yes
111 1       4    6.75      9.49    -8.36      8.17       0.455           0.296           0.658         0.724       yes
111 1       5    7.26      9.36    -7.90      8.40       0.427           0.237           0.609         0.713       yes
111 1       6    7.72      9.24    -7.76      8.63       0.397           0.251           0.557         0.702       yes
111 1       7    8.14      9.14    -7.64      8.86       0.370           0.263           0.509         0.692       yes
=== ======= ==== ========= ======= ========== ========== =============== =============== ============= =========== ======

Generated by ``make space`` (benches/space.tcl, scripts/space.tcl).

.. generated space-words end

The plot shows the usable words at tt, from doc/data/space.csv, with the
ranges of the paper's Table 2 as a dashed box. It was drawn by the last
command of ``make space``, ``gnuplot scripts/space.gp``, run on its own
after the recorded run stopped there because gnuplot was not installed;
the target now installs it first.

.. image:: plot_space.png
