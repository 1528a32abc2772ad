Crossings
=========

Each block's shortest bench was run once, outside CI, at fourteen crossings of the specification's ranges:
slow and cold, fast and hot at low supply, sf at -40 C and 1.62 V, and the passives set both with and against
the transistors (high R with slow is against them, low R with fast likewise). The runs use
``signoff/krestel_crossings.toml`` by ``make crossings``, on the flat extraction of the drawn top, and hold each
figure to the specification's limit as the project's own rows. The benches are those of
``signoff/krestel_bias.toml``: startup and codes for the start-up, stab for the core, trim for the trim
network and the model, func and psrr for the mirror, the model bench for the trimmed yield, and standby and
wake_codes for the power modes. Each crossing's
trimmed codes are the model's trim at that crossing, its entry in ``bench/codes.csv``; the trim bench applies them
to the transistors and compares the model with them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - sf_cold_1v62_rlow
     - sf
     - 1.62 V
     - -40 C
     - low R and C
   * - sf_cold_1v62_rhigh
     - sf
     - 1.62 V
     - -40 C
     - high R and C
   * - fs_hot_1v62_rlow
     - fs
     - 1.62 V
     - 85 C
     - low R and C
   * - fs_hot_1v62_rhigh
     - fs
     - 1.62 V
     - 85 C
     - high R and C
   * - ss_hot_1v62_rlow
     - ss
     - 1.62 V
     - 85 C
     - low R and C
   * - ss_hot_1v62_rhigh
     - ss
     - 1.62 V
     - 85 C
     - high R and C
   * - ff_hot_1v62_rlow
     - ff
     - 1.62 V
     - 85 C
     - low R and C
   * - ff_hot_1v62_rhigh
     - ff
     - 1.62 V
     - 85 C
     - high R and C
   * - ff_cold_1v62_rlow
     - ff
     - 1.62 V
     - -40 C
     - low R and C
   * - ff_cold_1v62_rhigh
     - ff
     - 1.62 V
     - -40 C
     - high R and C
   * - ss_cold_1v98_rlow
     - ss
     - 1.98 V
     - -40 C
     - low R and C
   * - ss_cold_1v98_rhigh
     - ss
     - 1.98 V
     - -40 C
     - high R and C
   * - ss_cold_1v62_rhigh
     - ss
     - 1.62 V
     - -40 C
     - high R and C
   * - ff_hot_1v98_rlow
     - ff
     - 1.98 V
     - 85 C
     - low R and C

Results
-------

The figures below are from the last ``make crossings`` run on the extracted top, which ended SIGNOFF OPEN:
every row is met at every crossing but crossing_wake_time, which five crossings miss and which stands in
``signoff/pending``. wake_code_extremes is a stretch row that gates nothing.

.. list-table::
   :header-rows: 2

   * - Crossing
     - startup_10us
     - startup_1ms
     - startup_branch
     - startup_final_match
     - startup_trip_above_sustain
     - startup_trip_below_operating
     - codes_branch
     - codes_output_floor
     - core_loop_gain
     - trimmed_accuracy
     - tc_trimmed
     - trim_in_range
     - trim_codes_typed
     - function
     - supply_ripple
     - model_agreement
     - trimmed_yield
     - standby_supply
     - standby_output
     - wake_time
     - wake_branch
     - wake_code_extremes
   * - Limit
     - ≤ 20 us
     - ≤ 20 us
     - ≤ 1 uA
     - ≤ 1 %
     - ≥ 50 %
     - ≥ 50 %
     - ≤ 1 uA
     - ≥ 3 uA
     - ≤ 0.9
     - ≤ 6 %
     - ≤ 250 ppm/C
     - ≤ 0
     - ≤ 0
     - ≤ 30 %
     - ≤ 10 %/V
     - ≤ 1 %
     - ≥ 99 %
     - ≤ 100 nA
     - ≤ 1 nA
     - ≤ 20 us
     - ≤ 1 uA
     - ≤ 20 us
   * - ff_cold_1v62_rhigh
     - 12.79
     - 0
     - 0.09161
     - 0.0003371
     - 296.7
     - 86.97
     - 0.133
     - 4.668
     - 0.3066
     - 1.264
     - 50.91
     - 0
     - 0
     - 17.93
     - 4.545
     - 0.2667
     - 100
     - 0.8607
     - 0.04128
     - 13.43
     - 0.1014
     - 35.23
   * - ff_cold_1v62_rlow
     - 8.847
     - 0
     - 0.11
     - 3.224e-08
     - 192.9
     - 90.61
     - 0.1667
     - 6.454
     - 0.3255
     - 0.789
     - 27.49
     - 0
     - 0
     - 14.47
     - 5.833
     - 0.2405
     - 100
     - 0.8592
     - 0.04118
     - 11.62
     - 0.1023
     - 20.83
   * - ff_hot_1v62_rhigh
     - 12.43
     - 0
     - 0.09354
     - 0.0007864
     - 607
     - 83.97
     - 0.133
     - 4.783
     - 0.3625
     - 1.264
     - 50.91
     - 0
     - 0
     - 18.48
     - 3.05
     - 0.2667
     - 100
     - 1.105
     - 0.05774
     - 14.12
     - 0.1039
     - 36.74
   * - ff_hot_1v62_rlow
     - 8.6
     - 0
     - 0.1123
     - 5.084e-07
     - 403.4
     - 88.74
     - 0.1682
     - 6.662
     - 0.3825
     - 0.789
     - 27.49
     - 0
     - 0
     - 15.06
     - 3.751
     - 0.2405
     - 100
     - 1.099
     - 0.05746
     - 12.1
     - 0.1042
     - 21.86
   * - ff_hot_1v98_rlow
     - 8.246
     - 0
     - 0.1528
     - 6.241e-08
     - 1047
     - 74.28
     - 0.2091
     - 6.624
     - 0.3832
     - 0.632
     - 31.28
     - 0
     - 0
     - 14.98
     - 3.495
     - 0.1002
     - 100
     - 1.261
     - 0.05906
     - 10.42
     - 0.1446
     - 21.07
   * - fs_hot_1v62_rhigh
     - 12.52
     - 0
     - 0.09736
     - 0.0007792
     - 505.9
     - 84.78
     - 0.1393
     - 5.033
     - 0.3569
     - 0.5934
     - 29.67
     - 0
     - 0
     - 13.68
     - 3.135
     - 0.1767
     - 100
     - 1.039
     - 0.05687
     - 23.69
     - 0.1052
     - 36.64
   * - fs_hot_1v62_rlow
     - 8.674
     - 0
     - 0.1171
     - 4.295e-07
     - 337.4
     - 89.21
     - 0.1764
     - 7.007
     - 0.3779
     - 0.921
     - 33.73
     - 0
     - 0
     - 21.7
     - 4.026
     - 0.1652
     - 100
     - 1.036
     - 0.05659
     - 12.94
     - 0.1054
     - 21.8
   * - sf_cold_1v62_rhigh
     - 15.08
     - 0
     - 0.08153
     - 0.0002535
     - 195.9
     - 90.05
     - 0.1214
     - 4.62
     - 0.3106
     - 0.3973
     - 50.96
     - 0
     - 0
     - 18.66
     - 5.707
     - 0.3159
     - 100
     - 0.7913
     - 0.04264
     - 21.01
     - 0.09197
     - 34.49
   * - sf_cold_1v62_rlow
     - 11.04
     - 0
     - 0.09939
     - 3.229e-08
     - 120.3
     - 92.77
     - 0.1517
     - 6.391
     - 0.3286
     - 0.5831
     - 20.51
     - 0
     - 0
     - 13.47
     - 7.425
     - 0.3097
     - 100
     - 0.7889
     - 0.04252
     - 13.4
     - 0.09175
     - 20.55
   * - ss_cold_1v62_rhigh
     - 15.39
     - 0
     - 0.08729
     - 0.00029
     - 184.5
     - 89.85
     - 0.1297
     - 4.883
     - 0.3055
     - 1.333
     - 39.66
     - 0
     - 0
     - 13.67
     - 5.14
     - 0.2535
     - 100
     - 0.8498
     - 0.04194
     - 24.39
     - 0.09444
     - 34.28
   * - ss_cold_1v98_rhigh
     - 12.37
     - 0
     - 0.1316
     - 0.0001302
     - 745.3
     - 69.82
     - 0.1748
     - 4.858
     - 0.3066
     - 1.107
     - 30.27
     - 0
     - 0
     - 13.63
     - 3.784
     - 0.07565
     - 100
     - 1.015
     - 0.0436
     - 21.55
     - 0.1388
     - 33.01
   * - ss_cold_1v98_rlow
     - 8.344
     - 0
     - 0.1505
     - 3.424e-08
     - 528
     - 78.15
     - 0.2107
     - 6.723
     - 0.3268
     - 0.6992
     - 46.3
     - 0
     - 0
     - 20.53
     - 4.964
     - 0.09266
     - 100
     - 1.016
     - 0.04351
     - 10.21
     - 0.1392
     - 18.87
   * - ss_hot_1v62_rhigh
     - 17.79
     - 0
     - 0.0872
     - 0.0005626
     - 366.5
     - 88.1
     - 0.1281
     - 4.994
     - 0.3614
     - 1.333
     - 39.66
     - 0
     - 0
     - 14.27
     - 3.24
     - 0.2535
     - 100
     - 1.072
     - 0.05888
     - 25.24
     - 0.09491
     - 35.67
   * - ss_hot_1v62_rlow
     - 10.65
     - 0
     - 0.1064
     - 1.707e-07
     - 231.2
     - 91.7
     - 0.1643
     - 6.957
     - 0.3822
     - 0.5008
     - 38.7
     - 0
     - 0
     - 20.96
     - 4.11
     - 0.2424
     - 100
     - 1.068
     - 0.05859
     - 13.78
     - 0.09481
     - 21.2

Summary over the fourteen crossings: settling after the 10 us ramp 8.2 to 17.8 us, start-up branch at most
0.15 uA (0.21 uA over the code extremes), loop-gain peak 0.31 to 0.38, trimmed error at the model's codes 0.40
to 1.33% and box TC 21 to 51 ppm/C, the model within 0.08 to 0.32% of the transistors, ripple 3.1 to 7.4 %/V
at 1 MHz, a trimmed yield over the model's 10,000 mismatch samples of 100% at every crossing, standby supply
0.79 to 1.26 nA with every output under 0.06 nA, and a wake in 10.2 to 25.2 us. The run of ``make crossings``
ended SIGNOFF OPEN after 1099 s of simulation.

Failure found and mended
------------------------

The first run on the extracted top settled in 21.25 us at ss_hot_1v62_rhigh, over the 20 us limit, and met
every other row. The cause was 57 fF from ga to the substrate along its route in the core; ``doc/failures.rst``
gives the trace. A met1 plate on x under that route took the crossing to 12.98 us, and the crossing's
startup_10us row holds the case. The same change took the three locked corners from 9.9, 9.9 and 11.2 us to
9.0, 8.4 and 10.4 us. With the power modes the crossing takes 17.8 us and the three corners 10.5 to 11.9 us.

Wake missed at five crossings
-----------------------------

The wake misses its 20 us at the five crossings that combine high R with a slow nfet or pfet: 25.2 us at
ss_hot_1v62_rhigh, 24.4 us at ss_cold_1v62_rhigh, 23.7 us at fs_hot_1v62_rhigh, 21.6 us at ss_cold_1v98_rhigh
and 21.0 us at sf_cold_1v62_rhigh. The start-up at the same crossings grew in the same change, to 17.8 us at
ss_hot_1v62_rhigh against 13.0 us before. The cause is not found yet and no repair has been tried;
``doc/failures.rst`` has the case and ``signoff/pending`` the row.

Cases recorded, not held by a row
---------------------------------

At the code extremes (tc and r1 each 0 or 31) the outputs settle 12.5 to 29.6 us after a 10 us ramp (codes
bench on the extracted top, at the three corners and the fourteen crossings), against 8.3 to 15.8 us at centred
codes. This is the slow tail of the core's gate dividers, and the tap code sets it. The codes bench holds
the branch current and the output floor at the code extremes, not their settling time. A power-up never meets
these codes: the trim register resets to 16/16 and every trim uses tap codes 14 to 19.

A wake at the same four code pairs, after a 10 us ramp with ena low, takes 16.3 to 35.6 us at the three corners
(the worst pair 20.3 us at slow_cold, 27.1 us at tt and 35.6 us at fast_hot, ``signoff sim
signoff/krestel_bias.toml wake_codes`` at each corner) and 18.9 to 36.7 us for the worst pair at the crossings
(stretch row wake_code_extremes of the run above). It misses 20 us nearly everywhere, for the same reason as the
start-up at these codes.
