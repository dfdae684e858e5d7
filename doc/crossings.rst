Corner crossings
================

The locked corners take the passives with the process (ss with high
resistors and capacitors, ff with low) and the supply with the process.
The crossings below are the pairings that the specification's ranges of
1.62 to 1.98 V and -40 to 85 C allow and that the locked corners lack.
We run each block's shortest bench and the codes, gatepeak, trim, iip3
and power benches at every crossing, and at tt for comparison.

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

The rfin, core and load blocks have no deck of their own here, so the
conversion deck stands for them. The block decks run under signoff
with the kit's models and each leaf extracted from its own layout in
place of their own includes. The codes, gatepeak, trim, iip3 and power
benches run the whole mixer.

Rows
----

Each cell holds the verdict and the figure that ``signoff sim`` printed
for the row in the run of one bench at that corner, and the limit is as
signoff printed it. A row that no run printed at a corner is marked not
printed there.

========================================== ========================== ===================================== ======================================= ======================================= ======================================= ======================================= ======================================
Row                                        Limit                      tt                                    ss_low_cold                             ss_low_hot                              ff_high_cold                            ff_high_hot                             ff_hot_1v62
========================================== ========================== ===================================== ======================================= ======================================= ======================================= ======================================= ======================================
conversion_gain_typical (held at tt alone) at least 6, at most 8      met 6.8372 dB (not on the schematic)  met 6.3743 dB (not on the schematic)    missed 4.3846 dB (not on the schematic) missed 9.2106 dB (not on the schematic) met 7.2455 dB (not on the schematic)    missed 4.406 dB (not on the schematic)
conversion_gain_every_corner               at least 3                 met 6.8372 dB (not on the schematic)  met 6.3743 dB (not on the schematic)    met 4.3846 dB (not on the schematic)    met 9.2106 dB (not on the schematic)    met 7.2455 dB (not on the schematic)    met 4.406 dB (not on the schematic)
trim_span                                  at least 3.5               met 4.0064 dB (not on the schematic)  met 3.8413 dB (not on the schematic)    met 4.1093 dB (not on the schematic)    met 3.947 dB (not on the schematic)     met 4.187 dB (not on the schematic)     met 4.2468 dB (not on the schematic)
trim_step                                  at most 0.9                met 0.7891 dB (not on the schematic)  met 0.7571 dB (not on the schematic)    met 0.8092 dB (not on the schematic)    met 0.7752 dB (not on the schematic)    met 0.8218 dB (not on the schematic)    met 0.8328 dB (not on the schematic)
trimmed_gain                               at least 6, at most 8      met 6.8372 dB (not on the schematic)  met 7.2163 dB (not on the schematic)    met 7.2163 dB (not on the schematic)    met 6.783 dB (not on the schematic)     met 6.783 dB (not on the schematic)     met 6.9247 dB (not on the schematic)
untrimmed_gain                             at least 6, at most 8      met 6.8372 dB (not on the schematic)  missed 5.3044 dB (not on the schematic) missed 5.3044 dB (not on the schematic) missed 8.1438 dB (not on the schematic) missed 8.1438 dB (not on the schematic) missed 5.377 dB (not on the schematic)
trimmed_gain_over_temperature              at least 4, at most 10     met 6.8372 dB (not on the schematic)  met 8.2256 dB (not on the schematic)    met 6.372 dB (not on the schematic)     met 7.8936 dB (not on the schematic)    met 5.836 dB (not on the schematic)     met 6.0104 dB (not on the schematic)
prediction_error                           at least -0.5, at most 0.5 met 0.0005 dB (not on the schematic)  met -0.0716 dB (not on the schematic)   met -0.0716 dB (not on the schematic)   met 0.0849 dB (not on the schematic)    met 0.0849 dB (not on the schematic)    met -0.0376 dB (not on the schematic)
iip3                                       at least 0                 met 5.2811 dBm (not on the schematic) met 6.4303 dBm (not on the schematic)   met 6.9741 dBm (not on the schematic)   met 3.8316 dBm (not on the schematic)   met 4.3301 dBm (not on the schematic)   met 6.1114 dBm (not on the schematic)
iip3_stretch                               at least 3                 met 5.2811 dBm (not on the schematic) met 6.4303 dBm (not on the schematic)   met 6.9741 dBm (not on the schematic)   met 3.8316 dBm (not on the schematic)   met 4.3301 dBm (not on the schematic)   met 6.1114 dBm (not on the schematic)
noise_figure                               not printed                not printed                           not printed                             not printed                             not printed                             not printed                             not printed
if_offset (held at tt alone)               not printed                not printed                           not printed                             not printed                             not printed                             not printed                             not printed
supply_power (held at tt alone)            at most 24                 met 8.80945 mW (not on the schematic) met 7.3545 mW (not on the schematic)    met 7.51074 mW (not on the schematic)   met 10.178 mW (not on the schematic)    met 10.311 mW (not on the schematic)    met 7.69343 mW (not on the schematic)
gain_span_stretch                          at least 10                met 11.4731 dB (not on the schematic) met 12.2757 dB (not on the schematic)   met 12.2757 dB (not on the schematic)   met 10.9993 dB (not on the schematic)   met 10.9993 dB (not on the schematic)   met 11.8475 dB (not on the schematic)
model_agreement (held at tt alone)         not printed                not printed                           not printed                             not printed                             not printed                             not printed                             not printed
logic_bench (held at tt alone)             not printed                not printed                           not printed                             not printed                             not printed                             not printed                             not printed
logic_routed (held at tt alone)            not printed                not printed                           not printed                             not printed                             not printed                             not printed                             not printed
logic_setup_slack (held at tt alone)       not printed                not printed                           not printed                             not printed                             not printed                             not printed                             not printed
logic_hold_slack (held at tt alone)        not printed                not printed                           not printed                             not printed                             not printed                             not printed                             not printed
lo_gate_headroom_gain                      at least 0                 met 0.4212 V (not on the schematic)   met 0.302 V (not on the schematic)      met 0.2907 V (not on the schematic)     met 0.5578 V (not on the schematic)     met 0.5329 V (not on the schematic)     met 0.3754 V (not on the schematic)
lo_gate_headroom_linearity                 at least 0                 met 0.188471 V (not on the schematic) met 0.128126 V (not on the schematic)   met 0.0826922 V (not on the schematic)  met 0.322151 V (not on the schematic)   met 0.251389 V (not on the schematic)   met 0.147879 V (not on the schematic)
held_quad_margin                           at least 0.1               met 0.5117 V (not on the schematic)   met 0.5839 V (not on the schematic)     met 0.4511 V (not on the schematic)     met 0.5805 V (not on the schematic)     met 0.4348 V (not on the schematic)     met 0.4575 V (not on the schematic)
pair1_margin_trimmed                       at least 0.1               met 0.211 V (not on the schematic)    met 0.1514 V (not on the schematic)     met 0.1396 V (not on the schematic)     met 0.2669 V (not on the schematic)     met 0.2547 V (not on the schematic)     met 0.1699 V (not on the schematic)
pair1_margin_code7                         at least 0.1               met 0.2396 V (not on the schematic)   met 0.1514 V (not on the schematic)     met 0.1396 V (not on the schematic)     met 0.3116 V (not on the schematic)     met 0.3214 V (not on the schematic)     met 0.1747 V (not on the schematic)
replica_margin                             at least 0                 met 0.428683 V (not on the schematic) met 0.30089 V (not on the schematic)    met 0.261055 V (not on the schematic)   met 0.597228 V (not on the schematic)   met 0.550498 V (not on the schematic)   met 0.303591 V (not on the schematic)
========================================== ========================== ===================================== ======================================= ======================================= ======================================= ======================================= ======================================

signoff judges every row at the corners that ``--corner`` names, in
place of the row's own. A row that the specification holds at fewer
corners is marked with those corners, and its verdicts elsewhere are for
comparison only. The row lines do not mark stretch rows. Those gate
nothing and are listed in the specification.

signoff printed these rows as missed:

* untrimmed_gain at ss_low_cold: 5.3044 dB
* untrimmed_gain at ss_low_hot: 5.3044 dB
* untrimmed_gain at ff_high_cold: 8.1438 dB
* untrimmed_gain at ff_high_hot: 8.1438 dB
* untrimmed_gain at ff_hot_1v62: 5.377 dB

Missed only at corners where the specification does not hold the row:

* conversion_gain_typical at ss_low_hot: 4.3846 dB
* conversion_gain_typical at ff_high_cold: 9.2106 dB
* conversion_gain_typical at ff_hot_1v62: 4.406 dB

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
``itail_c0``          0.001263 0.001247    0.001268   0.001251     0.001272    0.001271
``itail_c1``          0.001417 0.001399    0.001422   0.001404     0.001428    0.001426
``itail_c2``          0.001571 0.001551    0.001577   0.001556     0.001584    0.001581
``itail_c3``          0.001725 0.001703    0.001731   0.001709     0.001737    0.001736
``itail_c4``          0.00188  0.001854    0.001885   0.001865     0.001894    0.001892
``itail_c5``          0.002033 0.002007    0.002041   0.002014     0.002048    0.002045
``itail_c6``          0.002187 0.002159    0.002195   0.002166     0.002204    0.002201
``itail_c7``          0.002341 0.002311    0.00235    0.002319     0.002359    0.002355
``itail_c7_low``      0.002303 0.002274    0.00231    0.00228      0.002318    0.002315
``r_measured``        0.122    0.122       0.122      0.1219       0.122       0.122
``max_step_ratio``    1.122    1.122       1.122      1.122        1.122       1.122
``min_step_ratio``    1.07     1.07        1.07       1.07         1.07        1.07
``low_tail_loss_pct`` 1.648    1.606       1.677      1.653        1.721       1.726
===================== ======== =========== ========== ============ =========== ===========

bias (sukhet_bias)
~~~~~~~~~~~~~~~~~~

=========================== ====== =========== ========== ============ =========== ===========
Figure                      tt     ss_low_cold ss_low_hot ff_high_cold ff_high_hot ff_hot_1v62
=========================== ====== =========== ========== ============ =========== ===========
``vcmrf_gain_c0``           0.9361 0.9734      0.9088     0.9742       0.9155      0.8655
``vcmrf_gain_c3``           0.9622 0.9938      0.9362     0.9982       0.9468      0.8939
``vcmrf_gain_c7``           0.9924 1.018       0.9673     1.026        0.9828      0.9258
``vcmrf_lin_c0``            1.122  1.124       1.098      1.152        1.132       1.053
``vcmrf_lin_c3``            1.185  1.171       1.16       1.214        1.209       1.117
``vcmrf_lin_c7``            1.262  1.23        1.237      1.289        1.304       1.194
``vcmlo_gain_c0``           0.9907 0.9951      0.9609     1.022        0.989       0.8621
``vcmlo_gain_c3``           1.074  1.055       1.042      1.104        1.096       0.9484
``vcmlo_gain_c7``           1.177  1.13        1.141      1.207        1.231       1.055
``vcmlo_lin_c0``            1.157  1.125       1.123      1.187        1.188       1.026
``vcmlo_lin_c3``            1.272  1.209       1.232      1.303        1.335       1.143
``vcmlo_lin_c7``            1.411  1.308       1.347      1.447        1.515       1.281
``vdd_minus_vcmlo_gain_c0`` 0.8093 0.6249      0.6591     0.9584       0.991       0.7579
``vdd_minus_vcmlo_gain_c3`` 0.7263 0.5648      0.5781     0.8762       0.8835      0.6716
``vdd_minus_vcmlo_gain_c7`` 0.623  0.4904      0.4788     0.7731       0.7494      0.5654
``vdd_minus_vcmlo_lin_c0``  0.6431 0.4947      0.4966     0.7931       0.7924      0.5936
``vdd_minus_vcmlo_lin_c3``  0.528  0.4115      0.3876     0.6771       0.6446      0.477
``vdd_minus_vcmlo_lin_c7``  0.3887 0.3124      0.2732     0.5335       0.4652      0.3389
``srep_gain_c0``            0.1778 0.1592      0.1591     0.1969       0.1969      0.1589
``srep_gain_c3``            0.185  0.1641      0.1653     0.2049       0.2066      0.1656
``srep_gain_c7``            0.1945 0.1707      0.1734     0.2156       0.2194      0.1744
``srep_lin_c0``             0.177  0.1585      0.1584     0.1958       0.1958      0.1582
``srep_lin_c3``             0.1837 0.1632      0.1641     0.2033       0.2048      0.1644
``srep_lin_c7``             0.1924 0.1692      0.1716     0.2131       0.2164      0.1724
``isupply_ua_gain_c0``      839.8  873.7       850.1      839.5        816         846.5
``isupply_ua_gain_c3``      895.4  920.8       904.8      895.2        878.8       905.1
``isupply_ua_gain_c7``      969    983.2       977.2      968.9        961.8       982.5
``isupply_ua_lin_c0``       839.6  873.8       850.2      839.1        815.6       846.5
``isupply_ua_lin_c3``       893.8  919.8       903.3      893.4        876.6       903.4
``isupply_ua_lin_c7``       964.9  980.3       972.9      964.7        956.5       977.9
``vcmlo_headroom_min``      0.3887 0.3124      0.2732     0.5335       0.4652      0.3389
=========================== ====== =========== ========== ============ =========== ===========

loin (sukhet_loin)
~~~~~~~~~~~~~~~~~~

================== ======== =========== ========== ============ =========== ===========
Figure             tt       ss_low_cold ss_low_hot ff_high_cold ff_high_hot ff_hot_1v62
================== ======== =========== ========== ============ =========== ===========
``lo_gain``        0.4947   0.4812      0.4684     0.5174       0.5127      0.4517
``logp_dc``        1.296    1.293       1.296      1.296        1.297       1.299
``logn_dc``        1.296    1.294       1.296      1.296        1.297       1.299
``logp_pol0``      1.496    1.497       1.502      1.489        1.493       1.504
``logn_pol0``      0.005169 0.006305    0.008296   0.002137     0.004167    0.00606
``logp_pol1``      0.005224 0.006321    0.008366   0.002167     0.00424     0.006105
``logn_pol1``      1.012    0.8467      1.029      0.9123       1.028       1.143
``ivcmlo_test``    1.174e-6 1.676e-6    1.471e-6   9.625e-7     8.445e-7    1.333e-6
``hold_ripple_pp`` 0.5254   0.4827      0.5331     0.4839       0.5664      0.5177
================== ======== =========== ========== ============ =========== ===========

ifbuf (sukhet_ifbuf)
~~~~~~~~~~~~~~~~~~~~

======================== ========= =========== ========== ============ =========== ===========
Figure                   tt        ss_low_cold ss_low_hot ff_high_cold ff_high_hot ff_hot_1v62
======================== ========= =========== ========== ============ =========== ===========
``if_gain_db_vin950``    -2.408    -2.388      -2.556     -2.251       -2.424      -2.437
``if_gain_db_vin1270``   -2.009    -1.938      -2.141     -1.855       -2.055      -2.073
``if_gain_db_vin1500``   -1.841    -1.756      -1.974     -1.686       -1.897      -1.923
``ifp_dc_vin950``        0.3056    0.2612      0.3031     0.3015       0.3435      0.3407
``ifp_dc_vin1270``       0.5546    0.5117      0.5483     0.5549       0.5916      0.5884
``ifp_dc_vin1500``       0.7391    0.6978      0.73       0.7427       0.775       0.7713
``isupply_side_vin950``  0.0004259 0.0003742   0.0004228  0.0004216    0.0004693   0.0004664
``isupply_side_vin1270`` 0.0006811 0.0006313   0.0006736  0.000682     0.0007233   0.00072
``isupply_side_vin1500`` 0.0008691 0.0008212   0.0008585  0.0008738    0.0009101   0.0009063
``sink_margin_vin950``   0.1256    0.08121     0.1231     0.1215       0.1635      0.1607
``sink_margin_vin1270``  0.3746    0.3317      0.3683     0.3749       0.4116      0.4084
``sink_margin_vin1500``  0.5591    0.5178      0.55       0.5627       0.595       0.5913
======================== ========= =========== ========== ============ =========== ===========

conversion (sukhet_rfin, sukhet_core, sukhet_load)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========== ===== =========== ========== ============ =========== ===========
Figure      tt    ss_low_cold ss_low_hot ff_high_cold ff_high_hot ff_hot_1v62
=========== ===== =========== ========== ============ =========== ===========
``gain_db`` 6.837 6.374       4.385      9.211        7.245       4.406
=========== ===== =========== ========== ============ =========== ===========

codes
~~~~~

================== ====== =========== ========== ============ =========== ===========
Figure             tt     ss_low_cold ss_low_hot ff_high_cold ff_high_hot ff_hot_1v62
================== ====== =========== ========== ============ =========== ===========
``span_db``        4.006  3.841       4.109      3.947        4.187       4.247
``max_step_db``    0.7891 0.7571      0.8092     0.7752       0.8218      0.8328
``min_step_db``    0.4107 0.3938      0.4208     0.4063       0.4304      0.4374
``sink_margin_v``  0.5375 0.4285      0.4093     0.6729       0.6385      0.4534
``gain_exponent``  0.7336 0.7068      0.7474     0.7253       0.7651      0.7697
``testmode_c0_db`` 9.13   8.651       6.678      11.53        9.573       6.654
``testmode_c1_db`` 9.919  9.408       7.487      12.31        10.39       7.487
``testmode_c2_db`` 10.61  10.07       8.198      12.99        11.12       8.219
``testmode_c3_db`` 11.23  10.66       8.829      13.6         11.76       8.871
``testmode_c4_db`` 11.78  11.19       9.394      14.14        12.34       9.456
``testmode_c5_db`` 12.28  11.67       9.904      14.63        12.86       9.984
``testmode_c6_db`` 12.73  12.1        10.37      15.07        13.33       10.46
``testmode_c7_db`` 13.14  12.49       10.79      15.48        13.76       10.9
``itail_c0_ma``    1.199  1.169       1.178      1.203        1.223       1.177
``itail_c1_ma``    1.347  1.313       1.325      1.351        1.375       1.325
``itail_c2_ma``    1.496  1.458       1.473      1.5          1.528       1.473
``itail_c3_ma``    1.646  1.603       1.621      1.649        1.681       1.622
``itail_c4_ma``    1.796  1.748       1.77       1.799        1.834       1.771
``itail_c5_ma``    1.946  1.893       1.919      1.949        1.988       1.921
``itail_c6_ma``    2.096  2.039       2.068      2.099        2.142       2.071
``itail_c7_ma``    2.248  2.185       2.219      2.25         2.297       2.222
================== ====== =========== ========== ============ =========== ===========

gatepeak
~~~~~~~~

======================= ====== =========== ========== ============ =========== ===========
Figure                  tt     ss_low_cold ss_low_hot ff_high_cold ff_high_hot ff_hot_1v62
======================= ====== =========== ========== ============ =========== ===========
``lo_headroom_v``       0.4212 0.302       0.2907     0.5578       0.5329      0.3754
``supply_c7_ma``        4.83   4.511       4.584      5.067        5.12        4.689
``switch1_overdrive_v`` 1.081  0.8324      0.9324     1.229        1.314       0.954
``switch2_overdrive_v`` 1.081  0.8324      0.9324     1.229        1.314       0.954
``switch3_overdrive_v`` 1.081  0.8324      0.9324     1.229        1.314       0.954
======================= ====== =========== ========== ============ =========== ===========

trim
~~~~

======================= ====== =========== ========== ============ =========== ===========
Figure                  tt     ss_low_cold ss_low_hot ff_high_cold ff_high_hot ff_hot_1v62
======================= ====== =========== ========== ============ =========== ===========
``code``                3      7           7          1            1           6
``gain_27c_db``         6.837  7.216       7.216      6.783        6.783       6.925
``gain_db``             6.837  8.226       6.372      7.894        5.836       6.01
``prediction_error_db`` 0.0005 -0.0716     -0.0716    0.0849       0.0849      -0.0376
``untrimmed_gain_db``   6.837  5.304       5.304      8.144        8.144       5.377
``setting_span_db``     11.47  12.28       12.28      11           11          11.85
``cfix_db``             0.4705 0.4255      0.4255     0.5191       0.5191      0.4472
``testmode_c0_db``      9.13   7.575       7.575      10.46        10.46       7.605
``testmode_c1_db``      9.919  8.356       8.356      11.26        11.26       8.409
``testmode_c2_db``      10.61  9.042       9.042      11.96        11.96       9.116
``testmode_c3_db``      11.23  9.65        9.65       12.58        12.58       9.744
``testmode_c4_db``      11.78  10.19       10.19      13.14        13.14       10.31
``testmode_c5_db``      12.28  10.68       10.68      13.65        13.65       10.82
``testmode_c6_db``      12.73  11.13       11.13      14.1         14.1        11.28
``testmode_c7_db``      13.14  11.53       11.53      14.52        14.52       11.7
======================= ====== =========== ========== ============ =========== ===========

iip3
~~~~

==================== ====== =========== ========== ============ =========== ===========
Figure               tt     ss_low_cold ss_low_hot ff_high_cold ff_high_hot ff_hot_1v62
==================== ====== =========== ========== ============ =========== ===========
``code``             3      7           7          1            1           6
``iip3_dbm``         5.281  6.43        6.974      3.832        4.33        6.111
``iip3_low_dbm``     5.303  6.489       7.046      3.837        4.335       6.272
``iip3_high_dbm``    5.281  6.43        6.974      3.832        4.33        6.111
``im3_low_dbc``      -50.61 -52.98      -54.09     -47.67       -48.67      -52.55
``im3_high_dbc``     -50.56 -52.86      -53.95     -47.66       -48.66      -52.22
``pair_margin_v``    0.211  0.1514      0.1396     0.2669       0.2547      0.1699
``vcmlo_margin_v``   0.5317 0.316       0.2761     0.7568       0.7451      0.3744
``step_ps``          20     20          20         20           20          20
``pair_margin_c7_v`` 0.2396 0.1514      0.1396     0.3116       0.3214      0.1747
``lo_headroom_c7_v`` 0.1846 0.1201      0.0872     0.3153       0.2497      0.1393
==================== ====== =========== ========== ============ =========== ===========

power
~~~~~

==================== ====== =========== ========== ============ =========== ===========
Figure               tt     ss_low_cold ss_low_hot ff_high_cold ff_high_hot ff_hot_1v62
==================== ====== =========== ========== ============ =========== ===========
``power_mw``         8.809  7.354       7.511      10.18        10.31       7.693
``lo_headroom_v``    0.1885 0.1281      0.08269    0.3222       0.2514      0.1479
``replica_margin_v`` 0.4287 0.3009      0.2611     0.5972       0.5505      0.3036
==================== ====== =========== ========== ============ =========== ===========

The whole mixer is simulated extracted from its layout, capacitance
only, and the block decks hold their own block alone, extracted.
This page is generated by ``make crossings`` with scripts/crossings.tcl from
one ``signoff sim`` run of each bench at each corner.
