Crossing corners
================

We ran each block's shortest bench once, outside CI, at the six crossings of the
specification's ranges that the five locked corners leave out. Every figure below is from the
schematic (transistor netlists with estimated wire loads, no layout), from one run of
``make crossings``.

- Date: 2026-12-25 (UTC)
- Commit: 8700e13, with a dirty tree (42 paths changed or untracked)

Other work goes on in the checkout, so the runs read a copy of the working tree that we made
at the start, in ``build/crossings/tree``. Each run is one bench at one corner at its
nominal sample, three at a time.

.. code-block:: sh

   cd build/crossings/tree
   signoff sim crossings/hinge_sense.toml BENCH --corner CORNER --schematic --samples 0 -j 1 \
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
ff_cold_1v98         1.0938e+07      -100.7             79.301  10.938    1.7417e+07      -93.411            82.654        86.589   17.417    82.654
ss_hot_1v98          8.2828e+06      -99.982            80.018  8.2828    1.0085e+07      -90.157            81.808        89.843   10.085    81.808
ss_cold_rc_low       9.5901e+06      -101.54            78.458  9.5901    9.6103e+06      -130.59            76.658        49.413   9.6103    76.658
ss_hot_rc_low        9.4568e+06      -101.53            78.469  9.4568    1.2185e+07      -113.74            77.889        66.259   12.185    77.889
ff_hot_rc_high       7.8534e+06      -99.688            80.312  7.8533    9.48e+06        -90.553            81.416        89.447   9.48      81.416
ff_hot_1v62_rc_high  7.3297e+06      -100.23            79.77   7.3297    8.3578e+06      -99.41             78.376        80.59    8.3578    78.376
===================  ==============  =================  ======  ========  ==============  =================  ============  =======  ========  ======

settle (hs_switches, the leakage on the summing node)
-----------------------------------------------------

===============================  =========  =============  =============
Corner                           error_pct  error_pos_pct  error_neg_pct
===============================  =========  =============  =============
ff_cold_1v98                     0.011345   0.0066163      0.011345
ff_cold_1v98 clock_mhz=2         0.01597    0.010395       0.01597
ss_hot_1v98                      0.016207   0.00024341     0.016207
ss_hot_1v98 clock_mhz=2          0.020049   0.0022014      0.020049
ss_cold_rc_low                   0.019357   0.019357       0.014407
ss_cold_rc_low clock_mhz=2       0.026639   0.026639       0.022116
ss_hot_rc_low                    0.016734   0.0089958      0.016734
ss_hot_rc_low clock_mhz=2        0.022619   0.014729       0.022619
ff_hot_rc_high                   0.017376   0.0017125      0.017376
ff_hot_rc_high clock_mhz=2       0.022514   0.0047264      0.022514
ff_hot_1v62_rc_high              0.017219   0.0087625      0.017219
ff_hot_1v62_rc_high clock_mhz=2  0.02404    0.017306       0.02404
===============================  =========  =============  =============

offset (hs_switches, charge balance, nominal sample)
----------------------------------------------------

===================  ==========  ===========  ========  ============
Corner               strobe_end  held_sample  vref_pin  vo_offset_mv
===================  ==========  ===========  ========  ============
ff_cold_1v98         4.4008e-06  0.89999      0.89998   0.0067
ss_hot_1v98          4.401e-06   0.9          0.89999   0.0062
ss_cold_rc_low       4.4013e-06  0.89781      0.9       -2.1868
ss_hot_rc_low        4.4013e-06  0.89883      0.9       -1.1703
ff_hot_rc_high       4.4009e-06  0.90086      0.89999   0.8756
ff_hot_1v62_rc_high  4.401e-06   0.8995       0.89999   -0.4907
===================  ==========  ===========  ========  ============

phases (hs_phases)
------------------

===================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ======  ==========  ========  ==============
Corner               p1e_off     p1eb_off    p1_off      p1b_off     p2e_on      p2eb_on     p2_on       p2b_on      strobe_off  p2e_off     p2eb_off    p2_off      p2b_off     p1e_on      p1eb_on     p1_on       p1b_on      gap_ns  gap_max_ns  early_ns  strobe_lead_ns
===================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ======  ==========  ========  ==============
ff_cold_1v98         2.6044e-06  2.6043e-06  2.6062e-06  2.606e-06   2.6114e-06  2.6113e-06  2.6135e-06  2.6134e-06  3.0008e-06  3.0043e-06  3.0042e-06  3.0056e-06  3.0056e-06  3.0105e-06  3.0105e-06  3.0132e-06  3.013e-06   4.852   5.099       1.6       3.413
ss_hot_1v98          2.6058e-06  2.6056e-06  2.6083e-06  2.608e-06   2.6184e-06  2.6182e-06  2.6223e-06  2.6222e-06  3.001e-06   3.0058e-06  3.0056e-06  3.0077e-06  3.0076e-06  3.0172e-06  3.0172e-06  3.0221e-06  3.0218e-06  9.484   9.859       2.239     4.609
ss_cold_rc_low       2.6093e-06  2.6091e-06  2.6133e-06  2.6129e-06  2.6238e-06  2.6235e-06  2.6276e-06  2.6275e-06  3.0013e-06  3.0093e-06  3.0091e-06  3.0123e-06  3.0123e-06  3.0222e-06  3.022e-06   3.0272e-06  3.0268e-06  9.696   10.175      3.591     7.846
ss_hot_rc_low        2.6084e-06  2.6082e-06  2.6122e-06  2.6117e-06  2.6256e-06  2.6253e-06  2.6307e-06  2.6306e-06  3.0013e-06  3.0085e-06  3.0083e-06  3.0113e-06  3.0112e-06  3.0239e-06  3.0238e-06  3.0305e-06  3.0301e-06  12.51   13.174      3.365     7.085
ff_hot_rc_high       2.6049e-06  2.6047e-06  2.607e-06   2.6068e-06  2.6148e-06  2.6146e-06  2.6179e-06  2.6178e-06  3.0009e-06  3.0049e-06  3.0048e-06  3.0064e-06  3.0064e-06  3.0138e-06  3.0138e-06  3.0177e-06  3.0174e-06  7.41    7.684       1.917     3.895
ff_hot_1v62_rc_high  2.6068e-06  2.6066e-06  2.6099e-06  2.6096e-06  2.6199e-06  2.6198e-06  2.6239e-06  2.6238e-06  3.001e-06   3.0068e-06  3.0068e-06  3.0092e-06  3.0091e-06  3.0186e-06  3.0186e-06  3.0236e-06  3.0233e-06  9.447   9.916       2.83      5.808
===================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ======  ==========  ========  ==============

wake (hs_sequencer with the whole circuit)
------------------------------------------

==============================  =============  =====================  ============  ====================  =======  ===============
Corner                          wake_early_us  ready_error_early_pct  wake_late_us  ready_error_late_pct  wake_us  ready_error_pct
==============================  =============  =====================  ============  ====================  =======  ===============
ff_cold_1v98                    3.4102         0.0030034              4.3902        0.01386               4.3902   0.01386
ff_cold_1v98 bias_ext=1         3.4102         0.012722               4.3902        0.013267              4.3902   0.013267
ss_hot_1v98                     3.4104         0.0098359              4.3904        0.001158              4.3904   0.0098359
ss_hot_1v98 bias_ext=1          3.4104         0.0072948              4.3904        0.0022219             4.3904   0.0072948
ss_cold_rc_low                  3.4106         0.0031916              4.3906        0.00033368            4.3906   0.0031916
ss_cold_rc_low bias_ext=1       3.4106         0.00053001             4.3906        0.0029469             4.3906   0.0029469
ss_hot_rc_low                   3.4106         0.012672               4.3906        0.013808              4.3906   0.013808
ss_hot_rc_low bias_ext=1        3.4106         0.013128               4.3906        0.014183              4.3906   0.014183
ff_hot_rc_high                  3.4103         0.013836               4.3903        0.0020102             4.3903   0.013836
ff_hot_rc_high bias_ext=1       3.4103         0.012271               4.3903        0.00088309            4.3903   0.012271
ff_hot_1v62_rc_high             3.4104         0.011428               4.3904        0.0048207             4.3904   0.011428
ff_hot_1v62_rc_high bias_ext=1  3.4104         0.020552               4.3904        0.0085814             4.3904   0.020552
==============================  =============  =====================  ============  ====================  =======  ===============

inl (whole circuit)
-------------------

===================  =======  ==============
Corner               inl_mv   gain_mv_per_ff
===================  =======  ==============
ff_cold_1v98         0.78606  5.3235
ss_hot_1v98          0.71339  4.0889
ss_cold_rc_low       0.66022  5.3041
ss_hot_rc_low        0.62002  5.3156
ff_hot_rc_high       0.5011   4.0929
ff_hot_1v62_rc_high  0.54219  4.0882
===================  =======  ==============

Rows missed
-----------

None of the row verdicts that signoff printed was missed.

Failed runs
-----------

Every run printed all of its bench's figures.
