Crossings
=========

Each block's shortest bench was run once, outside CI, at fourteen crossings of the specification's ranges:
slow and cold, fast and hot at low supply, sf at -40 C and 1.62 V, and the passives set both with and against
the transistors (high R with slow is against them, low R with fast likewise). The runs use
``signoff/krestel_crossings.toml`` by ``make crossings``, on the flat extraction of the drawn top, and hold each
figure to the specification's limit as the project's own rows. The benches are those of
``signoff/krestel_bias.toml``: startup and codes for the start-up, stab for the core, trim for the trim
network and the model, func and psrr for the mirror, and the model bench for the trimmed yield. Each crossing's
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

The figures below are from the last ``make crossings`` run on the extracted top, which ended SIGNOFF PASS.
Every row is met at every crossing.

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
   * - ff_cold_1v62_rhigh
     - 11.09
     - 0
     - 0.0916
     - 0.0003533
     - 296.5
     - 86.97
     - 0.133
     - 4.667
     - 0.3066
     - 1.268
     - 50.92
     - 0
     - 0
     - 17.93
     - 5.035
     - 0.2709
     - 100
   * - ff_cold_1v62_rlow
     - 7.344
     - 0
     - 0.11
     - 1.179e-07
     - 188.3
     - 90.75
     - 0.1667
     - 6.454
     - 0.3255
     - 0.781
     - 27.41
     - 0
     - 0
     - 14.46
     - 6.215
     - 0.2483
     - 100
   * - ff_hot_1v62_rhigh
     - 10.03
     - 0
     - 0.09354
     - 0.0008677
     - 592.4
     - 84.3
     - 0.133
     - 4.782
     - 0.3625
     - 1.268
     - 50.92
     - 0
     - 0
     - 18.48
     - 3.326
     - 0.2709
     - 100
   * - ff_hot_1v62_rlow
     - 6.593
     - 0
     - 0.1123
     - 7.801e-07
     - 397.2
     - 88.87
     - 0.1682
     - 6.662
     - 0.3825
     - 0.781
     - 27.41
     - 0
     - 0
     - 15.05
     - 3.957
     - 0.2483
     - 100
   * - ff_hot_1v98_rlow
     - 6.997
     - 0
     - 0.1527
     - 1.127e-07
     - 1045
     - 74.33
     - 0.2091
     - 6.624
     - 0.3832
     - 0.625
     - 31.2
     - 0
     - 0
     - 14.97
     - 3.63
     - 0.107
     - 100
   * - fs_hot_1v62_rhigh
     - 9.688
     - 0
     - 0.09736
     - 0.0008347
     - 492.4
     - 85.11
     - 0.1393
     - 5.033
     - 0.3569
     - 0.5979
     - 29.67
     - 0
     - 0
     - 13.69
     - 3.396
     - 0.1813
     - 100
   * - fs_hot_1v62_rlow
     - 6.472
     - 0
     - 0.1171
     - 5.615e-07
     - 327.8
     - 89.44
     - 0.1764
     - 7.007
     - 0.3778
     - 0.913
     - 33.73
     - 0
     - 0
     - 21.69
     - 4.214
     - 0.1731
     - 100
   * - sf_cold_1v62_rhigh
     - 12.72
     - 0
     - 0.08152
     - 0.0002719
     - 195.8
     - 90.05
     - 0.1214
     - 4.619
     - 0.3105
     - 0.4029
     - 51.01
     - 0
     - 0
     - 18.66
     - 6.476
     - 0.3214
     - 100
   * - sf_cold_1v62_rlow
     - 8.805
     - 0
     - 0.09938
     - 4.097e-08
     - 117.8
     - 92.85
     - 0.1517
     - 6.39
     - 0.3285
     - 0.5925
     - 20.47
     - 0
     - 0
     - 13.46
     - 8.039
     - 0.3195
     - 100
   * - ss_cold_1v62_rhigh
     - 12.36
     - 0
     - 0.08729
     - 0.000303
     - 183.8
     - 89.87
     - 0.1297
     - 4.883
     - 0.3055
     - 1.339
     - 39.67
     - 0
     - 0
     - 13.67
     - 5.751
     - 0.2595
     - 100
   * - ss_cold_1v98_rhigh
     - 11.41
     - 0
     - 0.1316
     - 0.0001231
     - 743.5
     - 69.88
     - 0.1748
     - 4.856
     - 0.3066
     - 1.112
     - 30.23
     - 0
     - 0
     - 13.64
     - 4.161
     - 0.08088
     - 100
   * - ss_cold_1v98_rlow
     - 7.52
     - 0
     - 0.1505
     - 2.281e-08
     - 514
     - 78.64
     - 0.2107
     - 6.722
     - 0.3268
     - 0.7083
     - 46.34
     - 0
     - 0
     - 20.52
     - 5.247
     - 0.1019
     - 100
   * - ss_hot_1v62_rhigh
     - 12.98
     - 0
     - 0.08719
     - 0.0006195
     - 357
     - 88.34
     - 0.1281
     - 4.994
     - 0.3614
     - 1.339
     - 39.67
     - 0
     - 0
     - 14.27
     - 3.568
     - 0.2595
     - 100
   * - ss_hot_1v62_rlow
     - 8.675
     - 0
     - 0.1064
     - 2.623e-07
     - 230.4
     - 91.71
     - 0.1643
     - 6.957
     - 0.3822
     - 0.5107
     - 38.67
     - 0
     - 0
     - 20.95
     - 4.359
     - 0.3003
     - 100

Summary over the fourteen crossings: settling after the 10 us ramp 6.5 to 13.0 us, start-up branch at most
0.15 uA (0.21 uA over the code extremes), loop-gain peak 0.31 to 0.38, trimmed error at the model's codes 0.40
to 1.34% and box TC 20 to 51 ppm/C, the model within 0.08 to 0.32% of the transistors, ripple 3.3 to 8.0 %/V
at 1 MHz, and a trimmed yield over the model's 10,000 mismatch samples of 100% at every crossing. The run of
``make crossings`` ended SIGNOFF PASS after 1062 s of simulation.

Failure found and mended
------------------------

The first run on the extracted top settled in 21.25 us at ss_hot_1v62_rhigh, over the 20 us limit, and met
every other row. The cause was 57 fF from ga to the substrate along its route in the core; ``doc/failures.rst``
gives the trace. A met1 plate on x under that route took the crossing to 12.98 us, and the crossing's
startup_10us row holds the case. The same change took the three locked corners from 9.9, 9.9 and 11.2 us to
9.0, 8.4 and 10.4 us.

Cases recorded, not held by a row
---------------------------------

At the code extremes (tc and r1 each 0 or 31) the outputs settle 12.2 to 29.7 us after a 10 us ramp (codes
bench on the extracted top, at the three corners and the fourteen crossings), against 6.5 to 12.7 us at centred
codes. This is the slow tail of the core's gate dividers, and the tap code sets it. The codes bench holds
the branch current and the output floor at the code extremes, not their settling time. A power-up never meets
these codes: the trim register resets to 16/16 and every trim uses tap codes 14 to 19.
