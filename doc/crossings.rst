Crossing corners
================

We ran each block's shortest bench once, outside CI, at the six crossings of the
specification's ranges that the five locked corners leave out, from one run of
``make crossings``. As in sign-off, hs_ota and hs_switches run on the netlists extracted from
their layout (capacitance only), and the other blocks on their schematics with estimated wire
loads.

- Date: 2026-12-25 (UTC)
- Commit: c09a7ae, with a clean tree

Other work goes on in the checkout, so the runs read a copy of the working tree that we made
at the start, in ``build/crossings/tree``. Each run is one bench at one corner at its
nominal sample, 6 at a time.

.. code-block:: sh

   cd build/crossings/tree
   signoff sim crossings/hinge_sense.toml BENCH --corner CORNER --samples 0 -j 1 \
       --out ../../signoff/crossings.sim.BENCH.CORNER

- ``--samples 0`` leaves out the rows with mismatch samples, such as offset's.
- The other rows are the locked ones and the project's own, judged at the crossing corner.
- Each run's printed lines are in ``build/signoff/crossings.sim.BENCH.CORNER/output.txt``.

===================  =======  =======  ========  =======
Corner               Process  vdd (V)  Temp (C)  R and C
===================  =======  =======  ========  =======
ff_cold_1v98         ff       1.98     -40       low
ss_hot_1v98          ss       1.98     105       high
ss_cold_rc_low       ss       1.62     -40       low
ss_hot_rc_low        ss       1.62     105       low
ff_hot_rc_high       ff       1.98     105       high
ff_hot_1v62_rc_high  ff       1.62     105       high
===================  =======  =======  ========  =======

The netlists in the copy:

=========================  ========================================
Netlist                    SHA-1
=========================  ========================================
build/hs_sequencer.spice   4ec06556ea63f05e72dab3abd711afdce352b659
circuit/hinge_sense.spice  c504ed2f682dcedf1620dd8f5eacf3363621aaf2
circuit/hs_bias.spice      96925027637d221da9fd64be1782aa74ed73639b
circuit/hs_ota.spice       17bb2d65df729c9b2a172a3b720ee740cac7c69d
circuit/hs_phases.spice    00feebfeeb3e973e3f8bdcf897adc7367aee95fd
circuit/hs_switches.spice  aebe9929da230b99710ddcfef44bc76d73db40fa
=========================  ========================================

Of 42 runs, 0 failed and 0 row verdicts were missed.

startup (hs_bias)
-----------------

===================  ===========  ============  ========
Corner               start_pd_us  start_low_us  start_us
===================  ===========  ============  ========
ff_cold_1v98         0.048323     0             0.048323
ss_hot_1v98          0.06865      0             0.06865
ss_cold_rc_low       0.12887      0             0.12887
ss_hot_rc_low        0.11482      0             0.11482
ff_hot_rc_high       0.05278      0             0.05278
ff_hot_1v62_rc_high  0.085495     0             0.085495
===================  ===========  ============  ========

loop (hs_ota)
-------------

===================  ==============  =================  ======  ========  ==============  =================  ============  =======  ========  ======
Corner               loop2_cross_hz  loop2_cross_phase  pm_deg  ugf2_mhz  loop1_cross_hz  loop1_cross_phase  loop1_db_1hz  pm1_deg  ugf1_mhz  a0_db
===================  ==============  =================  ======  ========  ==============  =================  ============  =======  ========  ======
ff_cold_1v98         1.0277e+07      -102.7             77.297  10.277    8.7519e+06      -88.854            84.457        91.145   8.7519    84.457
ss_hot_1v98          7.7416e+06      -101.99            78.009  7.7416    5.1261e+06      -85.234            82.763        94.766   5.1261    82.763
ss_cold_rc_low       9.0294e+06      -104.42            75.576  9.0294    5.7383e+06      -117.48            79.006        62.516   5.7383    79.006
ss_hot_rc_low        8.7733e+06      -104.28            75.724  8.7733    6.5669e+06      -103.42            78.786        76.579   6.5669    78.786
ff_hot_rc_high       7.4417e+06      -101.82            78.184  7.4417    4.8695e+06      -85.885            82.52         94.115   4.8695    82.52
ff_hot_1v62_rc_high  6.9373e+06      -102.7             77.302  6.9373    4.3449e+06      -92.267            79.507        87.733   4.3449    79.507
===================  ==============  =================  ======  ========  ==============  =================  ============  =======  ========  ======

settle (hs_switches, the leakage on the summing node)
-----------------------------------------------------

===============================  ==========  =========  =============  =============  ===========
Corner                           memory_run  error_pct  error_pos_pct  error_neg_pct  memory_mv
===============================  ==========  =========  =============  =============  ===========
ff_cold_1v98                     1           0.0025997  0.0025997      0.0020595      -0.020616
ff_cold_1v98 clock_mhz=2         0           0.0083196  0.003279       0.0083196      not printed
ss_hot_1v98                      1           0.034005   0.034005       0.022944       -0.024413
ss_hot_1v98 clock_mhz=2          0           0.033247   0.033247       0.020926       not printed
ss_cold_rc_low                   1           0.011282   0.002924       0.011282       -0.027616
ss_cold_rc_low clock_mhz=2       0           0.022989   0.00037507     0.022989       not printed
ss_hot_rc_low                    1           0.025272   0.025272       0.017359       -0.026005
ss_hot_rc_low clock_mhz=2        0           0.029116   0.029116       0.010332       not printed
ff_hot_rc_high                   1           0.029822   0.029822       0.02381        -0.0043129
ff_hot_rc_high clock_mhz=2       0           0.030186   0.030186       0.021997       not printed
ff_hot_1v62_rc_high              1           0.027139   0.027139       0.018889       -0.014434
ff_hot_1v62_rc_high clock_mhz=2  0           0.025832   0.025832       0.017906       not printed
===============================  ==========  =========  =============  =============  ===========

offset (hs_switches, charge balance, nominal sample)
----------------------------------------------------

===================  ==========  ===========  ========  ============
Corner               strobe_end  held_sample  vref_pin  vo_offset_mv
===================  ==========  ===========  ========  ============
ff_cold_1v98         3.4008e-06  0.90715      0.89996   7.1876
ss_hot_1v98          3.401e-06   0.90214      0.89997   2.1721
ss_cold_rc_low       3.4013e-06  0.89611      0.89998   -3.8729
ss_hot_rc_low        3.4013e-06  0.89501      0.89998   -4.9691
ff_hot_rc_high       3.4009e-06  0.90446      0.89996   4.4907
ff_hot_1v62_rc_high  3.401e-06   0.89573      0.89998   -4.2477
===================  ==========  ===========  ========  ============

phases (hs_phases)
------------------

===================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ======  ==========  ========  ==============
Corner               p1e_off     p1eb_off    p1_off      p1b_off     p2e_on      p2eb_on     p2_on       p2b_on      strobe_off  p2e_off     p2eb_off    p2_off      p2b_off     p1e_on      p1eb_on     p1_on       p1b_on      gap_ns  gap_max_ns  early_ns  strobe_lead_ns
===================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ======  ==========  ========  ==============
ff_cold_1v98         2.6044e-06  2.6043e-06  2.6062e-06  2.606e-06   2.6115e-06  2.6114e-06  2.6135e-06  2.6134e-06  3.0008e-06  3.0043e-06  3.0043e-06  3.0057e-06  3.0056e-06  3.0106e-06  3.0106e-06  3.0132e-06  3.013e-06   4.908   5.141       1.601     3.441
ss_hot_1v98          2.6058e-06  2.6057e-06  2.6083e-06  2.6081e-06  2.6185e-06  2.6183e-06  2.6224e-06  2.6223e-06  3.001e-06   3.0059e-06  3.0057e-06  3.0077e-06  3.0077e-06  3.0173e-06  3.0174e-06  3.0222e-06  3.0219e-06  9.589   9.92        2.231     4.649
ss_cold_rc_low       2.6093e-06  2.6092e-06  2.6133e-06  2.6129e-06  2.6239e-06  2.6235e-06  2.6277e-06  2.6276e-06  3.0013e-06  3.0093e-06  3.0092e-06  3.0124e-06  3.0123e-06  3.0223e-06  3.0222e-06  3.0273e-06  3.0269e-06  9.817   10.237      3.599     7.897
ss_hot_rc_low        2.6084e-06  2.6083e-06  2.6122e-06  2.6118e-06  2.6257e-06  2.6254e-06  2.6308e-06  2.6307e-06  3.0013e-06  3.0085e-06  3.0084e-06  3.0114e-06  3.0113e-06  3.024e-06   3.0241e-06  3.0306e-06  3.0302e-06  12.677  13.261      3.354     7.133
ff_hot_rc_high       2.6049e-06  2.6048e-06  2.607e-06   2.6068e-06  2.6148e-06  2.6147e-06  2.6179e-06  2.6179e-06  3.0009e-06  3.0049e-06  3.0048e-06  3.0064e-06  3.0064e-06  3.0139e-06  3.014e-06   3.0177e-06  3.0175e-06  7.468   7.732       1.909     3.923
ff_hot_1v62_rc_high  2.6068e-06  2.6067e-06  2.6099e-06  2.6096e-06  2.62e-06    2.6199e-06  2.624e-06   2.6239e-06  3.001e-06   3.0069e-06  3.0069e-06  3.0092e-06  3.0092e-06  3.0187e-06  3.0188e-06  3.0237e-06  3.0234e-06  9.536   9.984       2.821     5.841
===================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ======  ==========  ========  ==============

wake (hs_sequencer with the whole circuit)
------------------------------------------

==============================  =============  =====================  ============  ====================  =======  ===============
Corner                          wake_early_us  ready_error_early_pct  wake_late_us  ready_error_late_pct  wake_us  ready_error_pct
==============================  =============  =====================  ============  ====================  =======  ===============
ff_cold_1v98                    3.4102         0.0010132              4.3902        0.0020805             4.3902   0.0020805
ff_cold_1v98 bias_ext=1         3.4102         0.0025018              4.3902        0.0063392             4.3902   0.0063392
ss_hot_1v98                     3.4103         0.0012272              4.3903        0.00047952            4.3903   0.0012272
ss_hot_1v98 bias_ext=1          3.4103         0.000843               4.3903        0.0052232             4.3903   0.0052232
ss_cold_rc_low                  3.4105         0.00095413             4.3905        0.0035623             4.3905   0.0035623
ss_cold_rc_low bias_ext=1       3.4105         0.00044088             4.3905        0.00095364            4.3905   0.00095364
ss_hot_rc_low                   3.4105         0.00031166             4.3905        0.0012756             4.3905   0.0012756
ss_hot_rc_low bias_ext=1        3.4105         0.00079439             4.3905        0.0005334             4.3905   0.00079439
ff_hot_rc_high                  3.4102         0.0051042              4.3902        0.0024717             4.3902   0.0051042
ff_hot_rc_high bias_ext=1       3.4102         0.0063303              4.3902        0.0025904             4.3902   0.0063303
ff_hot_1v62_rc_high             3.4104         0.010005               4.3903        0.0027276             4.3903   0.010005
ff_hot_1v62_rc_high bias_ext=1  3.4104         0.0061055              4.3903        0.0022172             4.3903   0.0061055
==============================  =============  =====================  ============  ====================  =======  ===============

inl (whole circuit)
-------------------

===================  =======  ==============
Corner               inl_mv   gain_mv_per_ff
===================  =======  ==============
ff_cold_1v98         0.78084  5.1257
ss_hot_1v98          0.65805  3.9713
ss_cold_rc_low       0.69491  5.1096
ss_hot_rc_low        0.76828  5.118
ff_hot_rc_high       0.42932  3.9748
ff_hot_1v62_rc_high  0.40131  3.9713
===================  =======  ==============

Rows missed
-----------

None of the row verdicts that signoff printed was missed.

Failed runs
-----------

Every run printed all of its bench's figures.
