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
     - 7.037
     - 0
     - 0.1213
     - 1.316e-05
     - 0.125
     - 207.9
     - 87.76
     - 0.177
     - 4.649
     - 0.3108
     - 1.694
     - 44.62
     - 0
     - 0
     - 18.19
     - 4.556
     - 0.2714
     - 100
     - 0.8366
     - 0.05013
     - 8.73
     - 0.2691
     - 0.1364
     - 13.24
   * - ff_cold_1v62_rlow
     - 4.756
     - 0
     - 0.1437
     - 2.544e-07
     - 0.006911
     - 125.9
     - 91.23
     - 0.2151
     - 6.434
     - 0.3298
     - 0.323
     - 37
     - 0
     - 0
     - 13.96
     - 6.066
     - 0.2441
     - 100
     - 0.8351
     - 0.04999
     - 7.78
     - 0.0005782
     - 0.1345
     - 13.03
   * - ff_hot_1v62_rhigh
     - 7.948
     - 0
     - 0.1221
     - 2.075e-05
     - 0.2119
     - 493.2
     - 83.47
     - 0.175
     - 4.757
     - 0.3653
     - 1.694
     - 44.62
     - 0
     - 0
     - 18.85
     - 3.058
     - 0.2714
     - 100
     - 1.314
     - 0.07131
     - 9.213
     - 0.3168
     - 0.1388
     - 14.94
   * - ff_hot_1v62_rlow
     - 5.483
     - 0
     - 0.1447
     - 8.888e-07
     - 0.002574
     - 328.7
     - 88.21
     - 0.2143
     - 6.633
     - 0.3849
     - 0.323
     - 37
     - 0
     - 0
     - 14.37
     - 3.868
     - 0.2441
     - 100
     - 1.306
     - 0.07098
     - 8.694
     - 0.001017
     - 0.1352
     - 13.27
   * - ff_hot_1v98_rlow
     - 6.204
     - 0
     - 0.1989
     - 6.712e-07
     - 0.03065
     - 924.9
     - 71.8
     - 0.2693
     - 6.604
     - 0.3856
     - 0.301
     - 42.08
     - 0
     - 0
     - 14.43
     - 3.594
     - 0.1075
     - 100
     - 1.477
     - 0.07259
     - 9.155
     - 0.0009656
     - 0.1893
     - 13.89
   * - fs_hot_1v62_rhigh
     - 7.015
     - 0
     - 0.1273
     - 2.273e-05
     - 0.3086
     - 409.5
     - 84.31
     - 0.1828
     - 5.001
     - 0.3597
     - 0.4378
     - 37.7
     - 0
     - 0
     - 14.19
     - 3.169
     - 0.1929
     - 100
     - 1.217
     - 0.07049
     - 8.966
     - 0.5357
     - 0.141
     - 14.2
   * - fs_hot_1v62_rlow
     - 4.637
     - 0
     - 0.1509
     - 5.897e-07
     - 0.002523
     - 261.4
     - 89.06
     - 0.2245
     - 6.964
     - 0.3803
     - 0.3442
     - 45.76
     - 0
     - 0
     - 20.76
     - 4.157
     - 0.1733
     - 100
     - 1.214
     - 0.07017
     - 8.335
     - 0.0009198
     - 0.137
     - 13.02
   * - sf_cold_1v62_rhigh
     - 6.955
     - 0
     - 0.1054
     - 1.444e-06
     - 0.1926
     - 145.4
     - 90.02
     - 0.1576
     - 4.6
     - 0.3145
     - 0.8185
     - 42.28
     - 0
     - 0
     - 18.95
     - 5.651
     - 0.3184
     - 100
     - 0.8351
     - 0.05146
     - 8.554
     - 0.2534
     - 0.1207
     - 12.87
   * - sf_cold_1v62_rlow
     - 5.3
     - 0
     - 0.1266
     - 2.066e-07
     - 0.08577
     - 82.95
     - 92.73
     - 0.1902
     - 6.37
     - 0.3324
     - 0.9172
     - 24.19
     - 0
     - 0
     - 12.93
     - 7.463
     - 0.3131
     - 100
     - 0.8334
     - 0.0513
     - 7.671
     - 0.0005253
     - 0.1178
     - 12.92
   * - ss_cold_1v62_rhigh
     - 6.524
     - 0
     - 0.1135
     - 3.736e-06
     - 0.3634
     - 135.7
     - 89.82
     - 0.1686
     - 4.858
     - 0.3097
     - 1.213
     - 48.71
     - 0
     - 0
     - 14.07
     - 5.161
     - 0.2705
     - 100
     - 0.8358
     - 0.05077
     - 8.411
     - 0.5614
     - 0.1248
     - 12.29
   * - ss_cold_1v98_rhigh
     - 7.041
     - 0
     - 0.1728
     - 8.008e-06
     - 0.2311
     - 643.7
     - 67.9
     - 0.2289
     - 4.843
     - 0.3107
     - 0.8033
     - 38.78
     - 0
     - 0
     - 13.92
     - 3.833
     - 0.07869
     - 100
     - 0.9912
     - 0.05243
     - 8.371
     - 0.371
     - 0.1847
     - 12.11
   * - ss_cold_1v98_rlow
     - 4.871
     - 0
     - 0.1953
     - 2.729e-07
     - 0.002011
     - 446.7
     - 76.99
     - 0.2695
     - 6.703
     - 0.3309
     - 1.1
     - 43.9
     - 0
     - 0
     - 19.99
     - 5.27
     - 0.1003
     - 100
     - 0.9886
     - 0.0523
     - 7.698
     - 0.0004119
     - 0.1819
     - 12.44
   * - ss_hot_1v62_rhigh
     - 7.158
     - 0
     - 0.1119
     - 2.918e-05
     - 0.4099
     - 305.1
     - 87.31
     - 0.1648
     - 4.961
     - 0.3639
     - 1.213
     - 48.71
     - 0
     - 0
     - 14.81
     - 3.278
     - 0.2705
     - 100
     - 1.245
     - 0.07246
     - 8.619
     - 0.6742
     - 0.1247
     - 13.79
   * - ss_hot_1v62_rlow
     - 4.914
     - 0
     - 0.1344
     - 5.692e-07
     - 0.002752
     - 195.4
     - 90.9
     - 0.2046
     - 6.911
     - 0.3842
     - 1.125
     - 36.25
     - 0
     - 0
     - 19.94
     - 4.269
     - 0.2565
     - 100
     - 1.242
     - 0.07211
     - 8.124
     - 0.0008088
     - 0.121
     - 12.91

Summary over the fourteen crossings: settling after the 10 us ramp 4.6 to 7.9 us with at most 0.41% of
overshoot, start-up branch at most 0.20 uA (0.27 uA over the code extremes), the detector's trip at least 83%
above the current that the core holds itself at and at least 68% below the operating current, loop-gain peak
0.31 to 0.39, trimmed error at the model's codes 0.30 to 1.69% and box TC 24 to 49 ppm/C, the model within 0.08
to 0.32% of the transistors, ripple 3.1 to 7.5 %/V at 1 MHz, a trimmed yield over the model's 10,000 mismatch
samples of 100% at every crossing, standby supply 0.83 to 1.48 nA with every output under 0.08 nA, and a wake in
7.7 to 9.2 us with at most 0.67% of overshoot. The run of ``signoff run signoff/krestel_crossings.toml`` on the
compacted floorplan took 2185 s of simulation beside a run of ``make signoff``.

Failure found and mended
------------------------

The first run on the extracted top settled in 21.25 us at ss_hot_1v62_rhigh, over the 20 us limit, and met
every other row. The cause was 57 fF from ga to the substrate along its route in the core; ``doc/failures.rst``
gives the trace. A met1 plate on x under that route took the crossing to 12.98 us, and the crossing's
startup_10us row holds the case. The same change took the three locked corners from 9.9, 9.9 and 11.2 us to
9.0, 8.4 and 10.4 us. With the power modes the crossing took 17.8 us and the three corners 10.5 to 11.9 us,
with the transitions' changes 6.5 us and 4.4 to 7.8 us, and on the compacted floorplan 7.2 us and 4.7 to
8.7 us.

Wake at the high-R crossings
----------------------------

Before the transitions' changes the wake missed its 20 us at the five crossings that combine high R with a slow
nfet or pfet, 21.0 to 25.2 us, in the tail of the gate dividers. With the gates' step ratios matched, the
dividers' 0.25 Mohm units and the kick on vp and vc, the slowest of them, ss_hot_1v62_rhigh, woke in 11.4 us
and started up in 6.5 us; on the compacted floorplan every crossing wakes within 9.2 us.

Cases recorded, not held by a row
---------------------------------

At the code extremes (tc and r1 each 0 or 31) the outputs settle 4.1 to 12.9 us after a 10 us ramp (codes
bench on the extracted top of the compacted floorplan, at the three corners and the fourteen crossings), against
4.6 to 8.7 us at centred codes. The codes bench holds the branch current and the output floor at the code extremes, not their settling
time. A power-up never meets these codes: the trim register resets to 16/16 and every trim uses tap codes 15
to 20.

A wake at the same four code pairs, after a 10 us ramp with ena low, takes 7.6 to 14.9 us at the three corners
on the compacted floorplan (the worst pair 11.1 us at tt, 12.6 us at slow_cold and 14.9 us at fast_hot,
``signoff sim signoff/krestel_bias.toml wake_codes`` at each corner) and 12.1 to 14.9 us for the worst pair at
the crossings (stretch row wake_code_extremes of the run above), inside the 20 us that the centred codes are held
to.
