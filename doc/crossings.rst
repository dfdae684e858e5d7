Corner crossings
================

The locked corners take the passives with the process (ss with high
resistors and capacitors, ff with low) and the supply with the process.
The crossings below are the pairings that the specification's ranges of
1.62 to 1.98 V and -40 to 85 C allow and that the locked corners lack.
We run each block's shortest bench and the codes, trim and iip3 benches
at every crossing, and at tt for comparison.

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
includes. The codes, trim and iip3 benches run the whole mixer.

Rows
----

Each cell holds the verdict and the figure that ``signoff sim`` printed
for the row in the run of one bench at that corner, and the limit is as
signoff printed it. A row that no run printed at a corner is marked not
printed there.

========================================== ========================== ============== ================ ================ ================ ================ ================
Row                                        Limit                      tt             ss_low_cold      ss_low_hot       ff_high_cold     ff_high_hot      ff_hot_1v62
========================================== ========================== ============== ================ ================ ================ ================ ================
conversion_gain_typical (held at tt alone) at least 6, at most 8      met 6.9751 dB  met 6.6132 dB    missed 4.5583 dB missed 9.3019 dB met 7.3298 dB    missed 4.6056 dB
conversion_gain_every_corner               at least 3                 met 6.9751 dB  met 6.6132 dB    met 4.5583 dB    met 9.3019 dB    met 7.3298 dB    met 4.6056 dB
trim_span                                  at least 3.5               met 4.0297 dB  met 3.8327 dB    met 4.1442 dB    met 3.9716 dB    met 4.2153 dB    met 4.3276 dB
trim_step                                  at most 0.9                met 0.7972 dB  met 0.752 dB     met 0.8146 dB    met 0.7849 dB    met 0.8427 dB    met 0.8565 dB
trimmed_gain                               at least 6, at most 8      met 6.9751 dB  met 6.9794 dB    met 6.9794 dB    met 6.881 dB     met 6.881 dB     met 7.1034 dB
untrimmed_gain                             at least 6, at most 8      met 6.9751 dB  missed 5.4947 dB missed 5.4947 dB missed 8.2214 dB missed 8.2214 dB missed 5.5652 dB
trimmed_gain_over_temperature              at least 4, at most 10     met 6.9751 dB  met 8.0555 dB    met 6.1055 dB    met 8.003 dB     met 5.9423 dB    met 6.2003 dB
prediction_error                           at least -0.5, at most 0.5 met -0.0045 dB met 0.0059 dB    met 0.0059 dB    met -0.0261 dB   met -0.0261 dB   met -0.0175 dB
iip3                                       at least 0                 met 4.9362 dBm met 4.9927 dBm   met 5.3028 dBm   met 3.7523 dBm   met 4.2003 dBm   met 5.2642 dBm
iip3_stretch                               at least 3                 met 4.9362 dBm met 4.9927 dBm   met 5.3028 dBm   met 3.7523 dBm   met 4.2003 dBm   met 5.2642 dBm
noise_figure                               not printed                not printed    not printed      not printed      not printed      not printed      not printed
if_offset (held at tt alone)               not printed                not printed    not printed      not printed      not printed      not printed      not printed
supply_power (held at tt alone)            not printed                not printed    not printed      not printed      not printed      not printed      not printed
gain_span_stretch                          at least 10                met 10.9673 dB met 11.5104 dB   met 11.5104 dB   met 10.4511 dB   met 10.4511 dB   met 11.3044 dB
model_agreement (held at tt alone)         not printed                not printed    not printed      not printed      not printed      not printed      not printed
logic_bench (held at tt alone)             not printed                not printed    not printed      not printed      not printed      not printed      not printed
logic_routed (held at tt alone)            not printed                not printed    not printed      not printed      not printed      not printed      not printed
logic_setup_slack (held at tt alone)       not printed                not printed    not printed      not printed      not printed      not printed      not printed
logic_hold_slack (held at tt alone)        not printed                not printed    not printed      not printed      not printed      not printed      not printed
lo_gate_headroom_gain                      at least 0                 met 0.2206 V   met 0.1204 V     met 0.1442 V     met 0.2967 V     met 0.3014 V     met 0.1599 V
lo_gate_headroom_linearity                 not printed                not printed    not printed      not printed      not printed      not printed      not printed
held_quad_margin                           at least 0.1               met 0.2406 V   met 0.3878 V     met 0.2773 V     met 0.2113 V     missed 0.0947 V  met 0.1969 V
pair1_margin_trimmed                       at least 0.1               met 0.2275 V   met 0.1109 V     missed 0.0577 V  met 0.3847 V     met 0.3529 V     met 0.1412 V
pair1_margin_code7                         at least 0.1               met 0.1583 V   missed 0.0995 V  missed 0.0435 V  met 0.2779 V     met 0.2257 V     met 0.1254 V
replica_margin                             not printed                not printed    not printed      not printed      not printed      not printed      not printed
========================================== ========================== ============== ================ ================ ================ ================ ================

signoff judges every row at the corners that ``--corner`` names, in
place of the row's own. A row that the specification holds at fewer
corners is marked with those corners, and its verdicts elsewhere are for
comparison only. The row lines do not mark stretch rows. Those gate
nothing and are listed in the specification.

signoff printed these rows as missed:

* untrimmed_gain at ss_low_cold: 5.4947 dB
* untrimmed_gain at ss_low_hot: 5.4947 dB
* untrimmed_gain at ff_high_cold: 8.2214 dB
* untrimmed_gain at ff_high_hot: 8.2214 dB
* untrimmed_gain at ff_hot_1v62: 5.5652 dB
* held_quad_margin at ff_high_hot: 0.0947 V
* pair1_margin_trimmed at ss_low_hot: 0.0577 V
* pair1_margin_code7 at ss_low_cold: 0.0995 V
* pair1_margin_code7 at ss_low_hot: 0.0435 V

Missed only at corners where the specification does not hold the row:

* conversion_gain_typical at ss_low_hot: 4.5583 dB
* conversion_gain_typical at ff_high_cold: 9.3019 dB
* conversion_gain_typical at ff_hot_1v62: 4.6056 dB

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
``itail_c0``          0.00126  0.00127     0.001262   0.00125      0.001248    0.001246
``itail_c1``          0.001413 0.001423    0.001415   0.001403     0.001401    0.001398
``itail_c2``          0.001566 0.001578    0.001569   0.001555     0.001553    0.00155
``itail_c3``          0.00172  0.001731    0.001722   0.001708     0.001705    0.001702
``itail_c4``          0.001875 0.001888    0.001878   0.00186      0.001857    0.001853
``itail_c5``          0.002027 0.002041    0.00203    0.002013     0.00201     0.002006
``itail_c6``          0.002181 0.002196    0.002184   0.002165     0.002162    0.002158
``itail_c7``          0.002334 0.002349    0.002337   0.002317     0.002314    0.00231
``itail_c7_low``      0.002282 0.002305    0.00227    0.002274     0.002252    0.002247
``r_measured``        0.1217   0.1215      0.1216     0.1219       0.1219      0.1219
``max_step_ratio``    1.121    1.121       1.121      1.122        1.122       1.122
``min_step_ratio``    1.07     1.07        1.07       1.07         1.071       1.071
``low_tail_loss_pct`` 2.233    1.899       2.838      1.882        2.672       2.727
===================== ======== =========== ========== ============ =========== ===========

bias (sukhet_bias)
~~~~~~~~~~~~~~~~~~

=========================== ========= =========== ========== ============ =========== ===========
Figure                      tt        ss_low_cold ss_low_hot ff_high_cold ff_high_hot ff_hot_1v62
=========================== ========= =========== ========== ============ =========== ===========
``vcmrf_gain_c0``           1.024     1.033       0.981      1.072        1.032       0.9463
``vcmrf_gain_c3``           1.072     1.067       1.026      1.121        1.094       0.996
``vcmrf_gain_c7``           1.141     1.119       1.09       1.193        1.18        1.063
``vcmrf_lin_c0``            1.209     1.186       1.172      1.249        1.243       1.13
``vcmrf_lin_c3``            1.284     1.241       1.243      1.326        1.34        1.206
``vcmrf_lin_c7``            1.392     1.324       1.347      1.436        1.472       1.31
``vcmlo_gain_c0``           1.257     1.209       1.173      1.345        1.317       1.149
``vcmlo_gain_c3``           1.291     1.233       1.205      1.38         1.361       1.184
``vcmlo_gain_c7``           1.339     1.27        1.249      1.43         1.421       1.23
``vcmlo_lin_c0``            1.438     1.355       1.346      1.533        1.529       1.32
``vcmlo_lin_c3``            1.484     1.388       1.389      1.58         1.588       1.367
``vcmlo_lin_c7``            1.55      1.439       1.453      1.647        1.669       1.43
``vdd_minus_vcmlo_gain_c0`` 0.5428    0.4106      0.4467     0.6348       0.6628      0.471
``vdd_minus_vcmlo_gain_c3`` 0.509     0.3865      0.4152     0.6002       0.6192      0.4362
``vdd_minus_vcmlo_gain_c7`` 0.461     0.3503      0.3705     0.5499       0.5595      0.3897
``vdd_minus_vcmlo_lin_c0``  0.3617    0.2652      0.2742     0.4472       0.4514      0.3001
``vdd_minus_vcmlo_lin_c3``  0.3156    0.2319      0.2305     0.4003       0.392       0.2533
``vdd_minus_vcmlo_lin_c7``  0.2497    0.1812      0.1669     0.3327       0.3111      0.1896
``srep_gain_c0``            0.249     0.2067      0.2184     0.2785       0.2932      0.2224
``srep_gain_c3``            0.2774    0.2258      0.2425     0.3102       0.3323      0.2496
``srep_gain_c7``            0.3198    0.2561      0.2788     0.3579       0.388       0.2885
``srep_lin_c0``             0.2425    0.2017      0.2124     0.2713       0.2851      0.2164
``srep_lin_c3``             0.2686    0.2192      0.2344     0.3004       0.321       0.2413
``srep_lin_c7``             0.3068    0.2465      0.2663     0.3436       0.3711      0.2758
``irep_gain_c0``            8.871e-5  7.825e-5    8.661e-5   8.99e-5      9.673e-5    8.84e-5
``irep_gain_c3``            0.0001114 9.664e-5    0.0001087  0.0001125    0.0001233   0.0001129
``irep_gain_c7``            0.0001453 0.0001259   0.0001421  0.0001465    0.0001611   0.0001478
``irep_lin_c0``             8.356e-5  7.346e-5    8.11e-5    8.482e-5     9.134e-5    8.301e-5
``irep_lin_c3``             0.0001044 9.031e-5    0.0001013  0.0001056    0.0001156   0.0001054
``irep_lin_c7``             0.0001349 0.0001166   0.0001306  0.0001364    0.0001496   0.0001365
``irep_ratio_gain_c0``      1.126     0.9861      1.098      1.15         1.24        1.135
``irep_ratio_gain_c3``      1.036     0.8931      1.01       1.054        1.157       1.061
``irep_ratio_gain_c7``      0.9963    0.8574      0.973      1.012        1.114       1.024
``irep_ratio_lin_c0``       1.061     0.9258      1.028      1.085        1.171       1.066
``irep_ratio_lin_c3``       0.9708    0.8347      0.9409     0.9892       1.085       0.9907
``irep_ratio_lin_c7``       0.925     0.7944      0.8944     0.9416       1.034       0.9455
=========================== ========= =========== ========== ============ =========== ===========

loin (sukhet_loin)
~~~~~~~~~~~~~~~~~~

================== ======== =========== ========== ============ =========== ===========
Figure             tt       ss_low_cold ss_low_hot ff_high_cold ff_high_hot ff_hot_1v62
================== ======== =========== ========== ============ =========== ===========
``lo_gain``        0.6852   0.6724      0.6649     0.7026       0.7004      0.6553
``logp_dc``        1.376    1.374       1.376      1.377        1.388       1.38
``logn_dc``        1.377    1.374       1.377      1.377        1.388       1.381
``logp_pol0``      1.781    1.585       1.595      1.966        1.968       1.601
``logn_pol0``      0.004394 0.005565    0.007992   0.001596     0.003511    0.005323
``logp_pol1``      0.004397 0.005566    0.008001   0.001595     0.003517    0.005327
``logn_pol1``      1.781    1.585       1.595      1.966        1.968       1.6
``ivcmlo_test``    8.071e-7 1.167e-6    1.097e-6   5.833e-7     5.491e-7    1.037e-6
``hold_ripple_pp`` 0.5926   0.5542      0.6595     0.4962       0.6349      0.5989
================== ======== =========== ========== ============ =========== ===========

ifbuf (sukhet_ifbuf)
~~~~~~~~~~~~~~~~~~~~

======================== ========= =========== ========== ============ =========== ===========
Figure                   tt        ss_low_cold ss_low_hot ff_high_cold ff_high_hot ff_hot_1v62
======================== ========= =========== ========== ============ =========== ===========
``if_gain_db_vin950``    -2.413    -2.383      -2.565     -2.254       -2.436      -2.45
``if_gain_db_vin1270``   -2.007    -1.932      -2.138     -1.855       -2.058      -2.076
``if_gain_db_vin1500``   -1.84     -1.752      -1.971     -1.686       -1.899      -1.925
``ifp_dc_vin950``        0.3056    0.2611      0.3035     0.3012       0.3436      0.3408
``ifp_dc_vin1270``       0.5546    0.5118      0.5487     0.5546       0.5915      0.5883
``ifp_dc_vin1500``       0.7391    0.698       0.7305     0.7424       0.7749      0.7712
``isupply_side_vin950``  0.0004287 0.0003823   0.0004266  0.0004235    0.000468    0.000465
``isupply_side_vin1270`` 0.0006844 0.0006403   0.0006787  0.0006837    0.0007221   0.0007188
``isupply_side_vin1500`` 0.0008721 0.00083     0.0008635  0.0008749    0.0009085   0.0009048
``sink_margin_vin950``   0.1531    0.1404      0.1197     0.1839       0.1641      0.1613
``sink_margin_vin1270``  0.402     0.391       0.3647     0.4372       0.4119      0.4086
``sink_margin_vin1500``  0.5863    0.5771      0.5464     0.6248       0.595       0.5913
======================== ========= =========== ========== ============ =========== ===========

conversion (sukhet_rfin, sukhet_core, sukhet_load)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======================= ===== =========== ========== ============ =========== ===========
Figure                  tt    ss_low_cold ss_low_hot ff_high_cold ff_high_hot ff_hot_1v62
======================= ===== =========== ========== ============ =========== ===========
``gain_db``             6.975 6.613       4.558      9.302        7.33        4.606
``switch1_overdrive_v`` 1.074 0.8297      0.9261     1.221        1.301       0.9412
``switch2_overdrive_v`` 1.074 0.8306      0.9269     1.221        1.301       0.941
``switch3_overdrive_v`` 1.074 0.8306      0.9269     1.221        1.301       0.941
======================= ===== =========== ========== ============ =========== ===========

codes
~~~~~

================== ====== =========== ========== ============ =========== ===========
Figure             tt     ss_low_cold ss_low_hot ff_high_cold ff_high_hot ff_hot_1v62
================== ====== =========== ========== ============ =========== ===========
``span_db``        4.03   3.833       4.144      3.972        4.215       4.328
``max_step_db``    0.7972 0.752       0.8146     0.7849       0.8427      0.8565
``min_step_db``    0.3974 0.3779      0.4019     0.3966       0.403       0.4285
``sink_margin_v``  0.4785 0.3761      0.3385     0.6267       0.5751      0.386
``gain_exponent``  0.7232 0.691       0.7295     0.7171       0.7564      0.763
``testmode_c0_db`` 9.209  8.931       6.783      11.55        9.45        6.691
``testmode_c1_db`` 10.01  9.683       7.598      12.33        10.29       7.548
``testmode_c2_db`` 10.71  10.36       8.335      13.02        11.04       8.305
``testmode_c3_db`` 11.33  10.94       8.964      13.63        11.69       8.97
``testmode_c4_db`` 11.91  11.49       9.569      14.2         12.29       9.583
``testmode_c5_db`` 12.39  11.96       10.07      14.68        12.8        10.11
``testmode_c6_db`` 12.84  12.39       10.53      15.12        13.26       10.59
``testmode_c7_db`` 13.24  12.76       10.93      15.52        13.67       11.02
``itail_c0_ma``    1.238  1.218       1.202      1.246        1.255       1.198
``itail_c1_ma``    1.393  1.368       1.355      1.402        1.413       1.352
``itail_c2_ma``    1.551  1.523       1.513      1.559        1.573       1.508
``itail_c3_ma``    1.708  1.675       1.668      1.717        1.734       1.665
``itail_c4_ma``    1.873  1.84        1.836      1.879        1.899       1.827
``itail_c5_ma``    2.031  1.993       1.993      2.038        2.061       1.985
``itail_c6_ma``    2.192  2.151       2.155      2.198        2.224       2.144
``itail_c7_ma``    2.352  2.306       2.313      2.359        2.387       2.303
================== ====== =========== ========== ============ =========== ===========

trim
~~~~

======================= ======= =========== ========== ============ =========== ===========
Figure                  tt      ss_low_cold ss_low_hot ff_high_cold ff_high_hot ff_hot_1v62
======================= ======= =========== ========== ============ =========== ===========
``code``                3       6           6          1            1           6
``gain_27c_db``         6.975   6.979       6.979      6.881        6.881       7.103
``gain_db``             6.975   8.056       6.106      8.003        5.942       6.2
``prediction_error_db`` -0.0045 0.0059      0.0059     -0.0261      -0.0261     -0.0175
``untrimmed_gain_db``   6.975   5.495       5.495      8.221        8.221       5.565
``setting_span_db``     10.97   11.51       11.51      10.45        10.45       11.3
``cfix_db``             0.4355  0.4384      0.4384     0.4221       0.4221      0.4043
``testmode_c0_db``      9.209   7.768       7.768      10.4         10.4        7.704
``testmode_c1_db``      10.01   8.548       8.548      11.21        11.21       8.527
``testmode_c2_db``      10.71   9.251       9.251      11.93        11.93       9.252
``testmode_c3_db``      11.33   9.853       9.853      12.56        12.56       9.889
``testmode_c4_db``      11.91   10.43       10.43      13.14        13.14       10.48
``testmode_c5_db``      12.39   10.91       10.91      13.64        13.64       10.99
``testmode_c6_db``      12.84   11.35       11.35      14.09        14.09       11.45
``testmode_c7_db``      13.24   11.73       11.73      14.5         14.5        11.86
======================= ======= =========== ========== ============ =========== ===========

iip3
~~~~

================== ====== =========== ========== ============ =========== ===========
Figure             tt     ss_low_cold ss_low_hot ff_high_cold ff_high_hot ff_hot_1v62
================== ====== =========== ========== ============ =========== ===========
``code``           3      6           6          1            1           6
``iip3_dbm``       4.936  4.993       5.303      3.752        4.2         5.264
``iip3_low_dbm``   5.17   5.442       5.976      3.869        4.334       5.726
``iip3_high_dbm``  4.936  4.993       5.303      3.752        4.2         5.264
``im3_low_dbc``    -50.34 -50.88      -51.95     -47.74       -48.67      -51.45
``im3_high_dbc``   -49.87 -49.99      -50.61     -47.5        -48.4       -50.53
``pair_margin_v``  0.2275 0.1109      0.0577     0.3847       0.3529      0.1412
``vcmlo_margin_v`` 0.3205 0.1959      0.1849     0.4357       0.4358      0.208
``step_ps``        20     20          20         20           20          20
================== ====== =========== ========== ============ =========== ===========

The core is simulated from its extracted layout (capacitance only).
The other leaves are schematics with the estimated wire loads, and
the block decks hold their own block alone.
This page is generated by ``make crossings`` with scripts/crossings.tcl from
one ``signoff sim`` run of each bench at each corner.
