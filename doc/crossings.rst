Crossing corners
================

We ran each block's shortest bench once, outside CI, at the six crossings of the
specification's ranges that the five locked corners leave out, from one run of
``make crossings``. As in sign-off, hs_ota and hs_switches run on the netlists extracted from
their layout (capacitance only), and the other blocks on their schematics with estimated wire
loads.

- Date: 2026-12-25 (UTC)
- Commit: 3c8da1a, with a clean tree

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
build/hs_sequencer.spice   b0c08bbaeb8732397991436215a476911cd6e209
circuit/hinge_sense.spice  c504ed2f682dcedf1620dd8f5eacf3363621aaf2
circuit/hs_bias.spice      96925027637d221da9fd64be1782aa74ed73639b
circuit/hs_ota.spice       0c0e9d4d01d34d07a73fbe5091c4a75225a82cb3
circuit/hs_phases.spice    00feebfeeb3e973e3f8bdcf897adc7367aee95fd
circuit/hs_switches.spice  b1e9d5e429785c5f9f20aed9352635679928db89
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
ff_cold_1v98         1.3466e+07      -96.705            83.295  13.466    1.7278e+07      -91.99             78.647        88.01    17.278    78.647
ss_hot_1v98          1.0137e+07      -96.652            83.348  10.137    1.1178e+07      -84.406            77.918        95.594   11.178    77.918
ss_cold_rc_low       1.1781e+07      -99.754            80.246  11.781    9.9688e+06      -120.86            74.555        59.145   9.9688    74.555
ss_hot_rc_low        1.1573e+07      -98.518            81.481  11.573    1.274e+07       -102.8             74.571        77.199   12.739    74.571
ff_hot_rc_high       9.7239e+06      -96.251            83.749  9.7239    1.0415e+07      -85.122            77.384        94.878   10.415    77.384
ff_hot_1v62_rc_high  9.0703e+06      -97.107            82.892  9.0703    8.9488e+06      -91.203            74.851        88.797   8.9488    74.851
===================  ==============  =================  ======  ========  ==============  =================  ============  =======  ========  ======

settle (hs_switches, the leakage on the summing node)
-----------------------------------------------------

===============================  ==========  =========  =============  =============  =========
Corner                           memory_run  error_pct  error_pos_pct  error_neg_pct  memory_mv
===============================  ==========  =========  =============  =============  =========
ff_cold_1v98                     1           0.013787   0.013787       0.0031651      -0.046352
ff_cold_1v98 clock_mhz=2         1           0.019937   0.019937       0.0056407      -0.065211
ss_hot_1v98                      1           0.010911   0.0049256      0.010911       -0.037551
ss_hot_1v98 clock_mhz=2          1           0.017833   0.005686       0.017833       -0.049324
ss_cold_rc_low                   1           0.014203   0.0034922      0.014203       -0.063644
ss_cold_rc_low clock_mhz=2       1           0.032307   0.011917       0.032307       -0.097183
ss_hot_rc_low                    1           0.019356   0.0039862      0.019356       -0.05607
ss_hot_rc_low clock_mhz=2        1           0.034514   0.0027923      0.034514       -0.077533
ff_hot_rc_high                   1           0.010039   0.0032035      0.010039       -0.03796
ff_hot_rc_high clock_mhz=2       1           0.016657   0.0055057      0.016657       -0.048532
ff_hot_1v62_rc_high              1           0.022054   0.0064066      0.022054       -0.036909
ff_hot_1v62_rc_high clock_mhz=2  1           0.028034   0.0045579      0.028034       -0.050367
===============================  ==========  =========  =============  =============  =========

offset (hs_switches, charge balance, nominal sample)
----------------------------------------------------

===================  ==========  ===========  ========  ============  ==========  ========  ========  ===========  =========  =========  =============  ==============  ================
Corner               strobe_end  held_sample  vref_pin  vo_offset_mv  strobe_low  held_low  vref_low  strobe_high  held_high  vref_high  offset_low_mv  offset_high_mv  offset_supply_mv
===================  ==========  ===========  ========  ============  ==========  ========  ========  ===========  =========  =========  =============  ==============  ================
ff_cold_1v98         9.0082e-07  0.89883      0.89998   -1.1517       9.0102e-07  0.8944    0.89999   9.0082e-07   0.89883    0.89998    -5.5898        -1.1517         4.4381
ss_hot_1v98          9.0103e-07  0.90402      0.89998   4.0384        9.0125e-07  0.90555   0.89999   9.0103e-07   0.90402    0.89998    5.5613         4.0384          -1.5229
ss_cold_rc_low       9.0127e-07  0.89538      0.9       -4.619        9.0127e-07  0.89538   0.9       9.0098e-07   0.89623    0.89999    -4.619         -3.7591         0.8599
ss_hot_rc_low        9.0125e-07  0.90706      0.89999   7.066         9.0125e-07  0.90706   0.89999   9.0103e-07   0.90371    0.89998    7.066          3.7285          -3.3375
ff_hot_rc_high       9.0086e-07  0.90829      0.89998   8.3089        9.0101e-07  0.90835   0.89999   9.0086e-07   0.90829    0.89998    8.3566         8.3089          -0.0477
ff_hot_1v62_rc_high  9.0101e-07  0.90835      0.89999   8.3566        9.0101e-07  0.90835   0.89999   9.0086e-07   0.90829    0.89998    8.3566         8.3089          -0.0477
===================  ==========  ===========  ========  ============  ==========  ========  ========  ===========  =========  =========  =============  ==============  ================

phases (hs_phases)
------------------

===================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ======  ==========  ========  ==============
Corner               p1e_off     p1eb_off    p1_off      p1b_off     p2e_on      p2eb_on     p2_on       p2b_on      strobe_off  p2e_off     p2eb_off    p2_off      p2b_off     p1e_on      p1eb_on     p1_on       p1b_on      gap_ns  gap_max_ns  early_ns  strobe_lead_ns
===================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ======  ==========  ========  ==============
ff_cold_1v98         1.0444e-07  1.0432e-07  1.0621e-07  1.0601e-07  1.1148e-07  1.1135e-07  1.1352e-07  1.1344e-07  5.0082e-07  5.0434e-07  5.0426e-07  5.0566e-07  5.0564e-07  5.1062e-07  5.1053e-07  5.1322e-07  5.1302e-07  4.8741  5.1431      1.5703    3.4386
ss_hot_1v98          1.0587e-07  1.0565e-07  1.0833e-07  1.0805e-07  1.1844e-07  1.1825e-07  1.2236e-07  1.2229e-07  5.0103e-07  5.0585e-07  5.0567e-07  5.0774e-07  5.0767e-07  5.1738e-07  5.1727e-07  5.2221e-07  5.2191e-07  9.5365  9.9189      2.1804    4.6476
ss_cold_rc_low       1.0936e-07  1.092e-07   1.1328e-07  1.1292e-07  1.2383e-07  1.2351e-07  1.277e-07   1.2754e-07  5.0127e-07  5.0929e-07  5.0916e-07  5.1236e-07  5.1233e-07  5.2239e-07  5.2211e-07  5.2731e-07  5.2684e-07  9.7449  10.232      3.5566    7.8901
ss_hot_rc_low        1.085e-07   1.0825e-07  1.1217e-07  1.1179e-07  1.2567e-07  1.2543e-07  1.3081e-07  1.3069e-07  5.0125e-07  5.085e-07   5.0837e-07  5.1135e-07  5.1129e-07  5.2411e-07  5.2396e-07  5.3059e-07  5.302e-07   12.609  13.26       3.2977    7.1209
ff_hot_rc_high       1.0492e-07  1.0474e-07  1.0696e-07  1.0679e-07  1.1483e-07  1.147e-07   1.1793e-07  1.1786e-07  5.0086e-07  5.0488e-07  5.0479e-07  5.0645e-07  5.0642e-07  5.1397e-07  5.139e-07   5.1774e-07  5.1752e-07  7.4572  7.7358      1.8667    3.9216
ff_hot_1v62_rc_high  1.0686e-07  1.0667e-07  1.0985e-07  1.0964e-07  1.1997e-07  1.1983e-07  1.2392e-07  1.2384e-07  5.0101e-07  5.0687e-07  5.0685e-07  5.0919e-07  5.0918e-07  5.1879e-07  5.1871e-07  5.2371e-07  5.2342e-07  9.5282  9.9797      2.776     5.8372
===================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ======  ==========  ========  ==============

wake (hs_sequencer with the whole circuit)
------------------------------------------

==============================  =============  =====================  ============  ====================  =======  ===============
Corner                          wake_early_us  ready_error_early_pct  wake_late_us  ready_error_late_pct  wake_us  ready_error_pct
==============================  =============  =====================  ============  ====================  =======  ===============
ff_cold_1v98                    3.4102         0.0025722              4.3902        0.0017358             4.3902   0.0025722
ff_cold_1v98 bias_ext=1         3.4102         0.0019852              4.3902        0.004246              4.3902   0.004246
ss_hot_1v98                     3.4103         0.016883               4.3903        0.0050239             4.3903   0.016883
ss_hot_1v98 bias_ext=1          3.4103         0.015577               4.3903        0.002226              4.3903   0.015577
ss_cold_rc_low                  3.4105         0.0030565              4.3905        0.0054463             4.3905   0.0054463
ss_cold_rc_low bias_ext=1       3.4105         0.0045678              4.3905        0.006255              4.3905   0.006255
ss_hot_rc_low                   3.4105         0.0027276              4.3905        0.0048572             4.3905   0.0048572
ss_hot_rc_low bias_ext=1        3.4105         0.0034508              4.3905        0.0057555             4.3905   0.0057555
ff_hot_rc_high                  3.4102         0.0276                 4.3902        0.0023295             4.3902   0.0276
ff_hot_rc_high bias_ext=1       3.4102         0.025621               4.3902        0.0028747             4.3902   0.025621
ff_hot_1v62_rc_high             3.4104         0.030757               4.3903        0.00024139            4.3903   0.030757
ff_hot_1v62_rc_high bias_ext=1  3.4104         0.030025               4.3903        0.0032167             4.3903   0.030025
==============================  =============  =====================  ============  ====================  =======  ===============

inl (whole circuit)
-------------------

===================  =======  ==============
Corner               inl_mv   gain_mv_per_ff
===================  =======  ==============
ff_cold_1v98         0.939    5.1608
ss_hot_1v98          0.42174  3.995
ss_cold_rc_low       0.52871  5.1451
ss_hot_rc_low        0.44376  5.1539
ff_hot_rc_high       0.21692  3.9982
ff_hot_1v62_rc_high  0.12515  3.9945
===================  =======  ==============

Rows missed
-----------

signoff printed these verdicts as missed.

- ``row offset_supply, missed on the schematic: 4.4381 mV (at least -2, at most 2) at ff_cold_1v98``
- ``row offset_supply, missed on the schematic: -3.3375 mV (at least -2, at most 2) at ss_hot_rc_low``

Failed runs
-----------

Every run printed all of its bench's figures.
