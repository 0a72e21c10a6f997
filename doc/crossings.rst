Crossing corners
================

We ran each block's shortest bench once, outside CI, at the six crossings of the
specification's ranges that the five locked corners leave out, from one run of
``make crossings``. As in sign-off, hs_ota and hs_switches run on the netlists extracted from
their layout (capacitance only), and the other blocks on their schematics with estimated wire
loads.

- Date: 2026-12-25 (UTC)
- Commit: 14f16b3, with a clean tree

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
circuit/hs_ota.spice       54f975ea077050ea67a2d280f94914aaf1350b96
circuit/hs_phases.spice    00feebfeeb3e973e3f8bdcf897adc7367aee95fd
circuit/hs_switches.spice  6a1db797a3b24a26634fbcf436874e0eeed2c650
=========================  ========================================

Of 42 runs, 0 failed and 2 row verdicts were missed.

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
ff_cold_1v98         1.0045e+07      -101.93            78.069  10.045    1.6925e+07      -95.105            82.353        84.895   16.925    82.353
ss_hot_1v98          7.5371e+06      -101.39            78.612  7.537     9.593e+06       -92.151            81.499        87.849   9.593     81.499
ss_cold_rc_low       8.8007e+06      -103.01            76.991  8.8007    9.2051e+06      -132.37            76.978        47.629   9.2051    76.978
ss_hot_rc_low        8.5879e+06      -102.67            77.325  8.5879    1.1545e+07      -116.32            77.792        63.681   11.545    77.792
ff_hot_rc_high       7.3043e+06      -101.18            78.815  7.3043    9.2878e+06      -91.971            81.126        88.029   9.2878    81.126
ff_hot_1v62_rc_high  6.8272e+06      -101.64            78.356  6.8272    8.1819e+06      -101.01            78.186        78.993   8.1819    78.186
===================  ==============  =================  ======  ========  ==============  =================  ============  =======  ========  ======

settle (hs_switches, the leakage on the summing node)
-----------------------------------------------------

===============================  =========  =============  =============
Corner                           error_pct  error_pos_pct  error_neg_pct
===============================  =========  =============  =============
ff_cold_1v98                     0.029398   0.029398       0.028756
ff_cold_1v98 clock_mhz=2         0.07584    0.063275       0.07584
ss_hot_1v98                      0.061527   0.061527       0.0091883
ss_hot_1v98 clock_mhz=2          0.085312   0.085312       0.04034
ss_cold_rc_low                   0.056546   0.039559       0.056546
ss_cold_rc_low clock_mhz=2       0.14758    0.10535        0.14758
ss_hot_rc_low                    0.059391   0.059391       0.01572
ss_hot_rc_low clock_mhz=2        0.11088    0.11088        0.077379
ff_hot_rc_high                   0.062764   0.062764       0.0090302
ff_hot_rc_high clock_mhz=2       0.087381   0.087381       0.038514
ff_hot_1v62_rc_high              0.062549   0.062549       0.018847
ff_hot_1v62_rc_high clock_mhz=2  0.089572   0.089572       0.051354
===============================  =========  =============  =============

offset (hs_switches, charge balance, nominal sample)
----------------------------------------------------

===================  ==========  ===========  ========  ============
Corner               strobe_end  held_sample  vref_pin  vo_offset_mv
===================  ==========  ===========  ========  ============
ff_cold_1v98         4.4008e-06  0.89838      0.89996   -1.5751
ss_hot_1v98          4.401e-06   0.89846      0.89996   -1.4948
ss_cold_rc_low       4.4013e-06  0.89827      0.89998   -1.7132
ss_hot_rc_low        4.4013e-06  0.89885      0.89998   -1.1248
ff_hot_rc_high       4.4009e-06  0.899        0.89996   -0.9571
ff_hot_1v62_rc_high  4.401e-06   0.89979      0.89997   -0.1866
===================  ==========  ===========  ========  ============

phases (hs_phases)
------------------

===================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ======  ==========  ========  ==============
Corner               p1e_off     p1eb_off    p1_off      p1b_off     p2e_on      p2eb_on     p2_on       p2b_on      strobe_off  p2e_off     p2eb_off    p2_off      p2b_off     p1e_on      p1eb_on     p1_on       p1b_on      gap_ns  gap_max_ns  early_ns  strobe_lead_ns
===================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ======  ==========  ========  ==============
ff_cold_1v98         2.6044e-06  2.6043e-06  2.6062e-06  2.606e-06   2.6115e-06  2.6114e-06  2.6135e-06  2.6135e-06  3.0008e-06  3.0043e-06  3.0043e-06  3.0057e-06  3.0056e-06  3.0106e-06  3.0106e-06  3.0132e-06  3.013e-06   4.906   5.145       1.601     3.441
ss_hot_1v98          2.6058e-06  2.6057e-06  2.6083e-06  2.6081e-06  2.6185e-06  2.6183e-06  2.6224e-06  2.6223e-06  3.001e-06   3.0059e-06  3.0057e-06  3.0077e-06  3.0077e-06  3.0173e-06  3.0174e-06  3.0222e-06  3.0219e-06  9.587   9.923       2.231     4.648
ss_cold_rc_low       2.6093e-06  2.6092e-06  2.6133e-06  2.6129e-06  2.6239e-06  2.6236e-06  2.6277e-06  2.6276e-06  3.0013e-06  3.0093e-06  3.0092e-06  3.0124e-06  3.0123e-06  3.0223e-06  3.0222e-06  3.0273e-06  3.0269e-06  9.814   10.244      3.6       7.897
ss_hot_rc_low        2.6084e-06  2.6083e-06  2.6122e-06  2.6118e-06  2.6257e-06  2.6255e-06  2.6308e-06  2.6307e-06  3.0013e-06  3.0085e-06  3.0084e-06  3.0114e-06  3.0113e-06  3.024e-06   3.0241e-06  3.0306e-06  3.0302e-06  12.679  13.27       3.354     7.133
ff_hot_rc_high       2.6049e-06  2.6048e-06  2.607e-06   2.6068e-06  2.6149e-06  2.6147e-06  2.6179e-06  2.6179e-06  3.0009e-06  3.0049e-06  3.0048e-06  3.0064e-06  3.0064e-06  3.0139e-06  3.014e-06   3.0178e-06  3.0175e-06  7.469   7.737       1.908     3.923
ff_hot_1v62_rc_high  2.6068e-06  2.6067e-06  2.6099e-06  2.6096e-06  2.62e-06    2.6199e-06  2.624e-06   2.6239e-06  3.001e-06   3.0069e-06  3.0069e-06  3.0092e-06  3.0092e-06  3.0187e-06  3.0188e-06  3.0237e-06  3.0234e-06  9.536   9.992       2.82      5.841
===================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ======  ==========  ========  ==============

wake (hs_sequencer with the whole circuit)
------------------------------------------

==============================  =============  =====================  ============  ====================  =======  ===============
Corner                          wake_early_us  ready_error_early_pct  wake_late_us  ready_error_late_pct  wake_us  ready_error_pct
==============================  =============  =====================  ============  ====================  =======  ===============
ff_cold_1v98                    3.4101         0.010179               4.3902        0.031215              4.3902   0.031215
ff_cold_1v98 bias_ext=1         3.4102         0.026486               4.3902        0.034132              4.3902   0.034132
ss_hot_1v98                     3.4103         0.0099256              4.3903        0.0079179             4.3903   0.0099256
ss_hot_1v98 bias_ext=1          3.4103         0.00034838             4.3903        0.02561               4.3903   0.02561
ss_cold_rc_low                  3.4105         0.013801               4.3905        0.019211              4.3905   0.019211
ss_cold_rc_low bias_ext=1       3.4105         0.017379               4.3905        0.018912              4.3905   0.018912
ss_hot_rc_low                   3.4105         0.015404               4.3905        0.011985              4.3905   0.015404
ss_hot_rc_low bias_ext=1        3.4105         0.024139               4.3905        0.018498              4.3905   0.024139
ff_hot_rc_high                  3.4102         0.0071757              4.3902        0.011168              4.3902   0.011168
ff_hot_rc_high bias_ext=1       3.4102         0.0078485              4.3902        0.01001               4.3902   0.01001
ff_hot_1v62_rc_high             3.4103         0.00080662             4.3903        0.026143              4.3903   0.026143
ff_hot_1v62_rc_high bias_ext=1  3.4103         0.003102               4.3903        0.025531              4.3903   0.025531
==============================  =============  =====================  ============  ====================  =======  ===============

inl (whole circuit)
-------------------

===================  =======  ==============
Corner               inl_mv   gain_mv_per_ff
===================  =======  ==============
ff_cold_1v98         0.80064  5.1299
ss_hot_1v98          0.7586   3.9742
ss_cold_rc_low       0.6827   5.1138
ss_hot_rc_low        0.61032  5.1236
ff_hot_rc_high       0.56153  3.9781
ff_hot_1v62_rc_high  0.61713  3.9737
===================  =======  ==============

Rows missed
-----------

signoff printed these verdicts as missed.

- ``row settling_2msps, missed on the schematic: 0.147583 % (at most 0.1) at ss_cold_rc_low clock_mhz=2`` (a stretch row)
- ``row settling_2msps, missed on the schematic: 0.110883 % (at most 0.1) at ss_hot_rc_low clock_mhz=2`` (a stretch row)

Failed runs
-----------

Every run printed all of its bench's figures.
