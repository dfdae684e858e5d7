Corner crossings
================

The locked corners take the passives with the process (ss with high
resistors and capacitors, ff with low) and the supply with the process.
The crossings below are the pairings that the specification's ranges of
1.62 to 1.98 V and -40 to 85 C allow and that the locked corners lack.
We run each block's shortest bench and the codes, trim, iip3 and power
benches at every crossing, and at tt for comparison.

============ ======= ========== =============== ========
Corner       Devices Supply (V) Temperature (C) Passives
============ ======= ========== =============== ========
tt           tt      1.80       27              typical
ss_low_cold  ss      1.62       -40             low
ss_low_hot   ss      1.62       85              low
ff_high_cold ff      1.98       -40             high
ff_high_hot  ff      1.98       85              high
ff_hot_1v62  ff      1.62       85              low
============ ======= ========== =============== ========

At ff, 1.62 V and 85 C we take the low passives of ff_hot, so that
crossing is ff_hot with the supply at its low end. Low sheet resistance
gives ff its lowest untrimmed gain, so the 27 C trim moves to a higher
code, and the larger tail current then meets the smallest supply.
The trim picked code 6 there, against code 3 at tt.

Benches
-------

Each block is run on its shortest bench:

* tail: sukhet_tail
* bias: sukhet_bias
* loin: sukhet_loin
* ifbuf: sukhet_ifbuf
* conversion: sukhet_rfin, sukhet_core, sukhet_load

The rfin, core and load blocks have no bench of their own, so the
conversion deck stands for them. The block decks run under signoff
with the kit's models and the cells' schematics in place of their own
includes. The codes, trim, iip3 and power benches run the whole mixer.

Rows
----

Each cell holds the verdict and the figure that ``signoff sim`` printed
for the row in the run of one bench at that corner, and the limit is as
signoff printed it. A row that no run printed at a corner is marked not
printed there.

========================================== ========================== ============== ================ ================ ================ =============== ================
Row                                        Limit                      tt             ss_low_cold      ss_low_hot       ff_high_cold     ff_high_hot     ff_hot_1v62
========================================== ========================== ============== ================ ================ ================ =============== ================
conversion_gain_typical (held at tt alone) at least 6, at most 8      met 7.0112 dB  met 6.6572 dB    missed 4.6013 dB missed 9.3531 dB met 7.336 dB    missed 4.6447 dB
conversion_gain_every_corner               at least 3                 met 7.0112 dB  met 6.6572 dB    met 4.6013 dB    met 9.3531 dB    met 7.336 dB    met 4.6447 dB
trim_span                                  at least 3.5               met 4.0097 dB  met 3.8495 dB    met 4.1201 dB    met 3.9514 dB    met 4.1865 dB   met 4.245 dB
trim_step                                  at most 0.9                met 0.7867 dB  met 0.7522 dB    met 0.8062 dB    met 0.7742 dB    met 0.8213 dB   met 0.8322 dB
trimmed_gain                               at least 6, at most 8      met 7.0112 dB  met 7.0713 dB    met 7.0713 dB    met 6.8988 dB    met 6.8988 dB   met 7.1849 dB
untrimmed_gain                             at least 6, at most 8      met 7.0112 dB  missed 5.5555 dB missed 5.5555 dB missed 8.262 dB  missed 8.262 dB missed 5.634 dB
trimmed_gain_over_temperature              at least 4, at most 10     met 7.0112 dB  met 8.123 dB     met 6.1801 dB    met 8.0329 dB    met 5.9261 dB   met 6.2511 dB
prediction_error                           at least -0.5, at most 0.5 met -0.0039 dB met -0.0901 dB   met -0.0901 dB   met 0.0909 dB    met 0.0909 dB   met -0.0559 dB
iip3                                       at least 0                 met 4.8839 dBm met 5.5025 dBm   met 6.0879 dBm   met 3.4757 dBm   met 3.9763 dBm  met 5.6582 dBm
iip3_stretch                               at least 3                 met 4.8839 dBm met 5.5025 dBm   met 6.0879 dBm   met 3.4757 dBm   met 3.9763 dBm  met 5.6582 dBm
noise_figure                               not printed                not printed    not printed      not printed      not printed      not printed     not printed
if_offset (held at tt alone)               not printed                not printed    not printed      not printed      not printed      not printed     not printed
supply_power (held at tt alone)            at most 24                 met 8.8497 mW  met 7.4305 mW    met 7.56128 mW   met 10.2045 mW   met 10.3194 mW  met 7.69266 mW
gain_span_stretch                          at least 10                met 11.2942 dB met 11.7679 dB   met 11.7679 dB   met 10.8481 dB   met 10.8481 dB  met 11.6134 dB
model_agreement (held at tt alone)         not printed                not printed    not printed      not printed      not printed      not printed     not printed
logic_bench (held at tt alone)             not printed                not printed    not printed      not printed      not printed      not printed     not printed
logic_routed (held at tt alone)            not printed                not printed    not printed      not printed      not printed      not printed     not printed
logic_setup_slack (held at tt alone)       not printed                not printed    not printed      not printed      not printed      not printed     not printed
logic_hold_slack (held at tt alone)        not printed                not printed    not printed      not printed      not printed      not printed     not printed
lo_gate_headroom_gain                      at least 0                 met 0.4178 V   met 0.2991 V     met 0.2918 V     met 0.5578 V     met 0.5321 V    met 0.3746 V
lo_gate_headroom_linearity                 at least 0                 met 0.182093 V met 0.116366 V   met 0.084382 V   met 0.31462 V    met 0.251502 V  met 0.151637 V
held_quad_margin                           at least 0.1               met 0.5108 V   met 0.5825 V     met 0.456 V      met 0.5807 V     met 0.4354 V    met 0.4565 V
pair1_margin_trimmed                       at least 0.1               met 0.2028 V   met 0.1368 V     met 0.1341 V     met 0.2491 V     met 0.2507 V    met 0.1598 V
pair1_margin_code7                         at least 0.1               met 0.233 V    met 0.138 V      met 0.1315 V     met 0.3026 V     met 0.3195 V    met 0.1642 V
replica_margin                             at least 0                 met 0.422585 V met 0.286871 V   met 0.255929 V   met 0.588418 V   met 0.553216 V  met 0.304325 V
========================================== ========================== ============== ================ ================ ================ =============== ================

signoff judges every row at the corners that ``--corner`` names, in
place of the row's own. A row that the specification holds at fewer
corners is marked with those corners, and its verdicts elsewhere are for
comparison only. The row lines do not mark stretch rows. Those gate
nothing and are listed in the specification.

signoff printed these rows as missed:

* untrimmed_gain at ss_low_cold: 5.5555 dB
* untrimmed_gain at ss_low_hot: 5.5555 dB
* untrimmed_gain at ff_high_cold: 8.262 dB
* untrimmed_gain at ff_high_hot: 8.262 dB
* untrimmed_gain at ff_hot_1v62: 5.634 dB

Missed only at corners where the specification does not hold the row:

* conversion_gain_typical at ss_low_hot: 4.6013 dB
* conversion_gain_typical at ff_high_cold: 9.3531 dB
* conversion_gain_typical at ff_hot_1v62: 4.6447 dB

Figures
-------

Figures are as the benches print them, in volts, amperes and ratios
unless the name gives the unit (``_db``, ``_dbm``, ``_dbc``, ``_ma``,
``_ps``, ``_pct``).

tail (sukhet_tail)
~~~~~~~~~~~~~~~~~~

===================== ======== =========== ========== ============ =========== ===========
Figure                tt       ss_low_cold ss_low_hot ff_high_cold ff_high_hot ff_hot_1v62
===================== ======== =========== ========== ============ =========== ===========
``itail_c0``          0.001267 0.001255    0.001274   0.001251     0.001273    0.001271
``itail_c1``          0.001421 0.001408    0.00143    0.001404     0.001428    0.001426
``itail_c2``          0.001575 0.001561    0.001585   0.001556     0.001583    0.00158
``itail_c3``          0.001729 0.001713    0.00174    0.001709     0.001738    0.001736
``itail_c4``          0.001885 0.001866    0.001896   0.001862     0.001893    0.00189
``itail_c5``          0.002038 0.00202     0.002051   0.002014     0.002048    0.002046
``itail_c6``          0.002193 0.002173    0.002206   0.002167     0.002203    0.0022
``itail_c7``          0.002347 0.002325    0.002362   0.00232      0.002359    0.002356
``itail_c7_low``      0.002309 0.002288    0.002322   0.002281     0.002319    0.002315
``r_measured``        0.1219   0.1218      0.1218     0.1219       0.1219      0.122
``max_step_ratio``    1.122    1.122       1.122      1.122        1.122       1.122
``min_step_ratio``    1.07     1.07        1.07       1.071        1.07        1.071
``low_tail_loss_pct`` 1.627    1.617       1.679      1.661        1.701       1.717
===================== ======== =========== ========== ============ =========== ===========

bias (sukhet_bias)
~~~~~~~~~~~~~~~~~~

=========================== ========= =========== ========== ============ =========== ===========
Figure                      tt        ss_low_cold ss_low_hot ff_high_cold ff_high_hot ff_hot_1v62
=========================== ========= =========== ========== ============ =========== ===========
``vcmrf_gain_c0``           0.9334    0.9713      0.9038     0.9722       0.9133      0.8647
``vcmrf_gain_c3``           0.96      0.9929      0.9314     0.9974       0.9447      0.8931
``vcmrf_gain_c7``           0.9915    1.019       0.9634     1.027        0.9807      0.9252
``vcmrf_lin_c0``            1.122     1.126       1.099      1.152        1.129       1.052
``vcmrf_lin_c3``            1.186     1.177       1.161      1.216        1.206       1.116
``vcmrf_lin_c7``            1.267     1.242       1.241      1.297        1.301       1.193
``vcmlo_gain_c0``           0.9817    0.9791      0.9505     1.004        0.9868      0.8598
``vcmlo_gain_c3``           1.068     1.043       1.033      1.092        1.096       0.9472
``vcmlo_gain_c7``           1.177     1.127       1.137      1.204        1.232       1.055
``vcmlo_lin_c0``            1.15      1.113       1.117      1.171        1.185       1.024
``vcmlo_lin_c3``            1.269     1.202       1.228      1.294        1.335       1.142
``vcmlo_lin_c7``            1.416     1.314       1.348      1.45         1.516       1.282
``vdd_minus_vcmlo_gain_c0`` 0.8183    0.6409      0.6695     0.9761       0.9932      0.7602
``vdd_minus_vcmlo_gain_c3`` 0.7323    0.5766      0.5871     0.8885       0.8842      0.6728
``vdd_minus_vcmlo_gain_c7`` 0.6229    0.4928      0.4831     0.7762       0.748       0.5648
``vdd_minus_vcmlo_lin_c0``  0.6497    0.5069      0.5027     0.8088       0.7948      0.5959
``vdd_minus_vcmlo_lin_c3``  0.5307    0.4176      0.3915     0.6856       0.6455      0.4781
``vdd_minus_vcmlo_lin_c7``  0.3836    0.3062      0.2716     0.5301       0.4641      0.3383
``srep_gain_c0``            0.1772    0.16        0.1587     0.1962       0.1948      0.158
``srep_gain_c3``            0.1846    0.1653      0.1649     0.2047       0.2044      0.1646
``srep_gain_c7``            0.1945    0.1727      0.1734     0.2162       0.217       0.1734
``srep_lin_c0``             0.1763    0.1593      0.1579     0.1952       0.1936      0.1572
``srep_lin_c3``             0.1832    0.1643      0.1637     0.2031       0.2026      0.1634
``srep_lin_c7``             0.1923    0.1711      0.1714     0.2135       0.2141      0.1714
``irep_gain_c0``            8.403e-5  7.257e-5    8.176e-5   8.564e-5     9.325e-5    8.39e-5
``irep_gain_c3``            0.0001127 9.69e-5     0.0001094  0.000115     0.0001255   0.0001132
``irep_gain_c7``            0.0001514 0.000131    0.0001471  0.0001546    0.0001681   0.0001519
``irep_lin_c0``             8.062e-5  6.969e-5    7.845e-5   8.209e-5     8.952e-5    8.047e-5
``irep_lin_c3``             0.0001073 9.236e-5    0.0001042  0.0001092    0.0001194   0.0001077
``irep_lin_c7``             0.0001428 0.0001237   0.0001384  0.0001455    0.0001583   0.000143
``irep_ratio_gain_c0``      1.061     0.9253      1.026      1.095        1.173       1.056
``irep_ratio_gain_c3``      1.042     0.9049      1.006      1.076        1.156       1.043
``irep_ratio_gain_c7``      1.032     0.9016      0.9965     1.067        1.14        1.031
``irep_ratio_lin_c0``       1.018     0.8885      0.9849     1.05         1.126       1.013
``irep_ratio_lin_c3``       0.9928    0.8626      0.958      1.022        1.1         0.9926
``irep_ratio_lin_c7``       0.9737    0.8511      0.9379     1.004        1.074       0.9712
=========================== ========= =========== ========== ============ =========== ===========

loin (sukhet_loin)
~~~~~~~~~~~~~~~~~~

================== ======== =========== ========== ============ =========== ===========
Figure             tt       ss_low_cold ss_low_hot ff_high_cold ff_high_hot ff_hot_1v62
================== ======== =========== ========== ============ =========== ===========
``lo_gain``        0.4864   0.4738      0.4607     0.5086       0.5039      0.4443
``logp_dc``        1.296    1.293       1.296      1.296        1.297       1.299
``logn_dc``        1.296    1.293       1.296      1.296        1.297       1.299
``logp_pol0``      1.505    1.506       1.511      1.498        1.502       1.513
``logn_pol0``      0.004885 0.005956    0.007927   0.001973     0.003915    0.005765
``logp_pol1``      0.004929 0.005986    0.007981   0.001995     0.003976    0.005778
``logn_pol1``      0.804    0.7072      0.9383     0.7028       0.891       1.033
``ivcmlo_test``    1.439e-6 1.848e-6    1.599e-6   1.309e-6     1.151e-6    1.445e-6
``hold_ripple_pp`` 0.5149   0.4717      0.5243     0.4735       0.5566      0.5084
================== ======== =========== ========== ============ =========== ===========

ifbuf (sukhet_ifbuf)
~~~~~~~~~~~~~~~~~~~~

======================== ========= =========== ========== ============ =========== ===========
Figure                   tt        ss_low_cold ss_low_hot ff_high_cold ff_high_hot ff_hot_1v62
======================== ========= =========== ========== ============ =========== ===========
``if_gain_db_vin950``    -2.207    -2.163      -2.379     -2.042       -2.234      -2.251
``if_gain_db_vin1270``   -1.882    -1.802      -2.005     -1.738       -1.935      -1.956
``if_gain_db_vin1500``   -1.754    -1.666      -1.881     -1.607       -1.815      -1.844
``ifp_dc_vin950``        0.2697    0.2282      0.2636     0.2703       0.3059      0.3029
``ifp_dc_vin1270``       0.5235    0.4839      0.5135     0.5284       0.5584      0.5549
``ifp_dc_vin1500``       0.7102    0.6725      0.6976     0.7182       0.7438      0.7399
``isupply_side_vin950``  0.0007579 0.0007115   0.0007519  0.0007544    0.0007971   0.0007935
``isupply_side_vin1270`` 0.001043  0.001002    0.001036   0.001043     0.001078    0.001075
``isupply_side_vin1500`` 0.001243  0.001205    0.001233   0.001247     0.001277    0.001272
``sink_margin_vin950``   0.1171    0.1072      0.07942    0.153        0.1264      0.1234
``sink_margin_vin1270``  0.3707    0.3628      0.3292     0.411        0.3787      0.3752
``sink_margin_vin1500``  0.5572    0.5512      0.5132     0.6006       0.564       0.56
======================== ========= =========== ========== ============ =========== ===========

conversion (sukhet_rfin, sukhet_core, sukhet_load)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======================= ===== =========== ========== ============ =========== ===========
Figure                  tt    ss_low_cold ss_low_hot ff_high_cold ff_high_hot ff_hot_1v62
======================= ===== =========== ========== ============ =========== ===========
``gain_db``             7.011 6.657       4.601      9.353        7.336       4.645
``switch1_overdrive_v`` 1.074 0.8297      0.9261     1.221        1.301       0.9412
``switch2_overdrive_v`` 1.074 0.8306      0.9269     1.221        1.301       0.941
``switch3_overdrive_v`` 1.074 0.8306      0.9269     1.221        1.301       0.941
======================= ===== =========== ========== ============ =========== ===========

codes
~~~~~

================== ====== =========== ========== ============ =========== ===========
Figure             tt     ss_low_cold ss_low_hot ff_high_cold ff_high_hot ff_hot_1v62
================== ====== =========== ========== ============ =========== ===========
``span_db``        4.01   3.849       4.12       3.951        4.186       4.245
``max_step_db``    0.7867 0.7522      0.8062     0.7742       0.8213      0.8322
``min_step_db``    0.4089 0.39        0.4188     0.4053       0.4302      0.4368
``sink_margin_v``  0.5364 0.4244      0.4095     0.6706       0.6405      0.4533
``gain_exponent``  0.7331 0.7066      0.7476     0.7245       0.7647      0.769
``testmode_c0_db`` 9.411  9.032       6.971      11.8         9.77        6.971
``testmode_c1_db`` 10.2   9.784       7.777      12.57        10.59       7.803
``testmode_c2_db`` 10.89  10.46       8.495      13.26        11.31       8.537
``testmode_c3_db`` 11.51  11.04       9.123      13.86        11.96       9.188
``testmode_c4_db`` 12.06  11.58       9.699      14.41        12.53       9.773
``testmode_c5_db`` 12.56  12.05       10.21      14.9         13.05       10.3
``testmode_c6_db`` 13.01  12.49       10.67      15.34        13.53       10.78
``testmode_c7_db`` 13.42  12.88       11.09      15.75        13.96       11.22
``itail_c0_ma``    1.2    1.175       1.179      1.202        1.222       1.177
``itail_c1_ma``    1.349  1.319       1.325      1.35         1.374       1.324
``itail_c2_ma``    1.499  1.466       1.474      1.5          1.526       1.472
``itail_c3_ma``    1.648  1.61        1.622      1.649        1.679       1.621
``itail_c4_ma``    1.8    1.759       1.773      1.8          1.833       1.771
``itail_c5_ma``    1.95   1.905       1.922      1.95         1.987       1.92
``itail_c6_ma``    2.102  2.053       2.073      2.101        2.141       2.071
``itail_c7_ma``    2.253  2.199       2.223      2.251        2.295       2.222
================== ====== =========== ========== ============ =========== ===========

trim
~~~~

======================= ======= =========== ========== ============ =========== ===========
Figure                  tt      ss_low_cold ss_low_hot ff_high_cold ff_high_hot ff_hot_1v62
======================= ======= =========== ========== ============ =========== ===========
``code``                3       6           6          1            1           6
``gain_27c_db``         7.011   7.071       7.071      6.899        6.899       7.185
``gain_db``             7.011   8.123       6.18       8.033        5.926       6.251
``prediction_error_db`` -0.0039 -0.0901     -0.0901    0.0909       0.0909      -0.0559
``untrimmed_gain_db``   7.011   5.556       5.556      8.262        8.262       5.634
``setting_span_db``     11.29   11.77       11.77      10.85        10.85       11.61
``cfix_db``             0.5761  0.5146      0.5146     0.6336       0.6336      0.5394
``testmode_c0_db``      9.411   7.916       7.916      10.69        10.69       7.953
``testmode_c1_db``      10.2    8.693       8.693      11.49        11.49       8.757
``testmode_c2_db``      10.89   9.386       9.386      12.19        12.19       9.466
``testmode_c3_db``      11.51   9.99        9.99       12.82        12.82       10.09
``testmode_c4_db``      12.06   10.54       10.54      13.38        13.38       10.66
``testmode_c5_db``      12.56   11.03       11.03      13.88        13.88       11.17
``testmode_c6_db``      13.01   11.48       11.48      14.34        14.34       11.63
``testmode_c7_db``      13.42   11.88       11.88      14.75        14.75       12.05
======================= ======= =========== ========== ============ =========== ===========

iip3
~~~~

==================== ====== =========== ========== ============ =========== ===========
Figure               tt     ss_low_cold ss_low_hot ff_high_cold ff_high_hot ff_hot_1v62
==================== ====== =========== ========== ============ =========== ===========
``code``             3      6           6          1            1           6
``iip3_dbm``         4.884  5.503       6.088      3.476        3.976       5.658
``iip3_low_dbm``     4.884  5.503       6.088      3.476        3.976       5.658
``iip3_high_dbm``    4.92   5.544       6.136      3.496        3.996       5.708
``im3_low_dbc``      -49.77 -51.01      -52.18     -46.95       -47.95      -51.32
``im3_high_dbc``     -49.84 -51.09      -52.27     -46.99       -47.99      -51.42
``pair_margin_v``    0.2028 0.1368      0.1341     0.2491       0.2507      0.1598
``vcmlo_margin_v``   0.5344 0.3322      0.2976     0.7721       0.7472      0.374
``step_ps``          20     20          20         20           20          20
``pair_margin_c7_v`` 0.233  0.138       0.1315     0.3026       0.3195      0.1642
``lo_headroom_c7_v`` 0.1821 0.1161      0.0846     0.3142       0.2517      0.152
==================== ====== =========== ========== ============ =========== ===========

power
~~~~~

==================== ====== =========== ========== ============ =========== ===========
Figure               tt     ss_low_cold ss_low_hot ff_high_cold ff_high_hot ff_hot_1v62
==================== ====== =========== ========== ============ =========== ===========
``power_mw``         8.85   7.431       7.561      10.2         10.32       7.693
``lo_headroom_v``    0.1821 0.1164      0.08438    0.3146       0.2515      0.1516
``replica_margin_v`` 0.4226 0.2869      0.2559     0.5884       0.5532      0.3043
==================== ====== =========== ========== ============ =========== ===========

The core is simulated from its extracted layout (capacitance only).
The other leaves are schematics with the estimated wire loads, and
the block decks hold their own block alone.
This page is generated by ``make crossings`` with scripts/crossings.tcl from
one ``signoff sim`` run of each bench at each corner.
