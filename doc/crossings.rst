Crossings
=========

Each block's shortest bench was run once, outside CI, at fourteen crossings of the specification's ranges:
slow and cold, fast and hot at low supply, sf at -40 C and 1.62 V, and the passives set both with and against
the transistors (high R with slow is against them, low R with fast likewise). The runs use
``signoff/krestel_crossings.toml`` by ``make crossings``, on the flat extraction of the drawn top, and hold each
figure to the specification's limit as the project's own rows. The benches are those of
``signoff/krestel_bias.toml``: startup, trip and codes for the start-up, stab for the core, trim for the trim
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

The figures below are from the last ``make crossings`` run on the extracted top, which met every row at every
crossing. wake_code_extremes is a stretch row that gates nothing.

.. list-table::
   :header-rows: 2

   * - Crossing
     - startup_10us
     - startup_1ms
     - startup_branch
     - startup_final_match
     - startup_overshoot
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
     - wake_overshoot
     - wake_branch
     - wake_code_extremes
   * - Limit
     - ≤ 20 us
     - ≤ 20 us
     - ≤ 1 uA
     - ≤ 1 %
     - ≤ 10 %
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
     - ≤ 10 %
     - ≤ 1 uA
     - ≤ 20 us
   * - ff_cold_1v62_rhigh
     - 6.198
     - 0
     - 0.1213
     - 1.186e-05
     - 0.5706
     - 207.9
     - 87.77
     - 0.1771
     - 4.647
     - 0.3127
     - 1.702
     - 44.65
     - 0
     - 0
     - 18.2
     - 4.773
     - 0.2789
     - 100
     - 0.8431
     - 0.04144
     - 8.225
     - 0.7983
     - 0.1366
     - 12.32
   * - ff_cold_1v62_rlow
     - 4.259
     - 0
     - 0.1437
     - 3.238e-07
     - 0.4344
     - 125.8
     - 91.23
     - 0.2151
     - 6.433
     - 0.3322
     - 0.313
     - 36.97
     - 0
     - 0
     - 13.95
     - 6.297
     - 0.2541
     - 100
     - 0.8418
     - 0.04134
     - 7.105
     - 0.0007093
     - 0.1345
     - 13.87
   * - ff_hot_1v62_rhigh
     - 7.062
     - 0
     - 0.1221
     - 6.259e-05
     - 0.5508
     - 493
     - 83.48
     - 0.1751
     - 4.755
     - 0.3669
     - 1.702
     - 44.65
     - 0
     - 0
     - 18.86
     - 3.214
     - 0.2789
     - 100
     - 1.297
     - 0.05797
     - 8.712
     - 0.8353
     - 0.1389
     - 13.95
   * - ff_hot_1v62_rlow
     - 5.335
     - 0
     - 0.1447
     - 1.081e-06
     - 0.2327
     - 328.6
     - 88.22
     - 0.2143
     - 6.632
     - 0.3868
     - 0.313
     - 36.97
     - 0
     - 0
     - 14.36
     - 4.052
     - 0.2541
     - 100
     - 1.29
     - 0.05769
     - 7.805
     - 0.001199
     - 0.1352
     - 14.41
   * - ff_hot_1v98_rlow
     - 5.583
     - 0
     - 0.1989
     - 8.085e-07
     - 0.03156
     - 924.7
     - 71.8
     - 0.2692
     - 6.603
     - 0.3875
     - 0.289
     - 42.07
     - 0
     - 0
     - 14.42
     - 3.778
     - 0.1193
     - 100
     - 1.46
     - 0.05929
     - 8.404
     - 0.001142
     - 0.1893
     - 14.62
   * - fs_hot_1v62_rhigh
     - 6.309
     - 0
     - 0.1273
     - 5.311e-05
     - 0.7148
     - 409.4
     - 84.31
     - 0.1829
     - 5
     - 0.3614
     - 0.4455
     - 37.76
     - 0
     - 0
     - 14.19
     - 3.329
     - 0.2006
     - 100
     - 1.202
     - 0.0571
     - 11.2
     - 1.08
     - 0.1411
     - 13.26
   * - fs_hot_1v62_rlow
     - 4.192
     - 0
     - 0.1509
     - 6.916e-07
     - 0.2367
     - 261.3
     - 89.06
     - 0.2245
     - 6.963
     - 0.3824
     - 0.354
     - 45.66
     - 0
     - 0
     - 20.75
     - 4.347
     - 0.1843
     - 100
     - 1.198
     - 0.05683
     - 7.496
     - 0.001077
     - 0.137
     - 14.17
   * - sf_cold_1v62_rhigh
     - 6.136
     - 0
     - 0.1054
     - 2.049e-05
     - 0.7101
     - 145.3
     - 90.02
     - 0.1577
     - 4.599
     - 0.3165
     - 0.8263
     - 42.34
     - 0
     - 0
     - 18.96
     - 5.87
     - 0.3263
     - 100
     - 0.8374
     - 0.0428
     - 8.067
     - 0.7653
     - 0.1208
     - 11.98
   * - sf_cold_1v62_rlow
     - 4.461
     - 0
     - 0.1266
     - 2.4e-07
     - 0.4084
     - 82.88
     - 92.73
     - 0.1902
     - 6.368
     - 0.3347
     - 0.9271
     - 24.14
     - 0
     - 0
     - 12.91
     - 7.684
     - 0.3239
     - 100
     - 0.8359
     - 0.04268
     - 7.048
     - 0.000635
     - 0.1178
     - 13.69
   * - ss_cold_1v62_rhigh
     - 5.926
     - 0
     - 0.1135
     - 1.726e-05
     - 0.9274
     - 135.6
     - 89.82
     - 0.1686
     - 4.857
     - 0.3117
     - 1.221
     - 48.74
     - 0
     - 0
     - 14.08
     - 5.38
     - 0.2785
     - 100
     - 0.8416
     - 0.04209
     - 10.11
     - 1.074
     - 0.1249
     - 11.47
   * - ss_cold_1v98_rhigh
     - 6.352
     - 0
     - 0.1728
     - 2.675e-06
     - 0.6679
     - 643.5
     - 67.9
     - 0.229
     - 4.842
     - 0.3127
     - 0.8134
     - 38.83
     - 0
     - 0
     - 13.93
     - 4.046
     - 0.08802
     - 100
     - 0.9995
     - 0.04375
     - 7.953
     - 0.7909
     - 0.1848
     - 11.35
   * - ss_cold_1v98_rlow
     - 4.32
     - 0
     - 0.1953
     - 2.866e-07
     - 0.1882
     - 446.5
     - 76.99
     - 0.2695
     - 6.701
     - 0.3333
     - 1.113
     - 43.82
     - 0
     - 0
     - 19.97
     - 5.511
     - 0.1132
     - 100
     - 0.997
     - 0.04366
     - 7.191
     - 0.0005018
     - 0.1819
     - 13.13
   * - ss_hot_1v62_rhigh
     - 6.476
     - 0
     - 0.1119
     - 5.284e-05
     - 0.8415
     - 305
     - 87.32
     - 0.1649
     - 4.96
     - 0.3656
     - 1.221
     - 48.74
     - 0
     - 0
     - 14.82
     - 3.433
     - 0.2785
     - 100
     - 1.228
     - 0.05912
     - 11.4
     - 1.275
     - 0.1248
     - 12.87
   * - ss_hot_1v62_rlow
     - 4.454
     - 0
     - 0.1344
     - 6.356e-07
     - 0.295
     - 195.3
     - 90.9
     - 0.2046
     - 6.91
     - 0.3862
     - 1.135
     - 36.19
     - 0
     - 0
     - 19.93
     - 4.456
     - 0.2676
     - 100
     - 1.225
     - 0.05882
     - 7.278
     - 0.0009417
     - 0.121
     - 13.98

Summary over the fourteen crossings: settling after the 10 us ramp 4.2 to 7.1 us with at most 0.93% of
overshoot, start-up branch at most 0.20 uA (0.27 uA over the code extremes), the detector's trip at least 83%
above the current that the core holds itself at and at least 68% below the operating current, loop-gain peak
0.31 to 0.39, trimmed error at the model's codes 0.29 to 1.70% and box TC 24 to 49 ppm/C, the model within 0.09
to 0.33% of the transistors, ripple 3.2 to 7.7 %/V at 1 MHz, a trimmed yield over the model's 10,000 mismatch
samples of 100% at every crossing, standby supply 0.84 to 1.46 nA with every output under 0.06 nA, and a wake in
7.0 to 11.4 us with at most 1.3% of overshoot. The run of ``signoff run signoff/krestel_crossings.toml`` took
1719 s of simulation beside a run of ``make signoff``.

Failure found and mended
------------------------

The first run on the extracted top settled in 21.25 us at ss_hot_1v62_rhigh, over the 20 us limit, and met
every other row. The cause was 57 fF from ga to the substrate along its route in the core; ``doc/failures.rst``
gives the trace. A met1 plate on x under that route took the crossing to 12.98 us, and the crossing's
startup_10us row holds the case. The same change took the three locked corners from 9.9, 9.9 and 11.2 us to
9.0, 8.4 and 10.4 us. With the power modes the crossing took 17.8 us and the three corners 10.5 to 11.9 us,
and with the transitions' changes 6.5 us and 4.4 to 7.8 us.

Wake at the high-R crossings
----------------------------

Before the transitions' changes the wake missed its 20 us at the five crossings that combine high R with a slow
nfet or pfet, 21.0 to 25.2 us, in the tail of the gate dividers. With the gates' step ratios matched, the
dividers' 0.25 Mohm units and the kick on vp and vc, the slowest of them, ss_hot_1v62_rhigh, wakes in 11.4 us
and starts up in 6.5 us.

Cases recorded, not held by a row
---------------------------------

At the code extremes (tc and r1 each 0 or 31) the outputs settle 4.0 to 11.9 us after a 10 us ramp (codes
bench on the extracted top, at the three corners and the fourteen crossings), against 4.2 to 7.7 us at centred
codes. The codes bench holds the branch current and the output floor at the code extremes, not their settling
time. A power-up never meets these codes: the trim register resets to 16/16 and every trim uses tap codes 15
to 20.

A wake at the same four code pairs, after a 10 us ramp with ena low, takes 6.9 to 14.3 us at the three corners
(the worst pair 13.4 us at slow_cold, 14.3 us at tt and 14.0 us at fast_hot, ``signoff sim
signoff/krestel_bias.toml wake_codes`` at each corner) and 11.4 to 14.6 us for the worst pair at the crossings
(stretch row wake_code_extremes of the run above), inside the 20 us that the centred codes are held to.
