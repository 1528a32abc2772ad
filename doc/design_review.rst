Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working cases by hand against the
requirement. The table keeps each fault that held, how the design answers it and what covers it now. Every
cover below is run by ``make signoff``, or by ``make crossings`` where it names the crossings.

.. list-table::
   :header-rows: 1
   :widths: 28 10 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Threshold term taken as the only term against mobility. The null then needs a divider difference near
       0.72 and 0.54 V across R1, which the slow_cold stack cannot hold.
     - Breaks tc_trimmed and every slow_cold row
     - R1's temperature coefficient and the threshold term together cancel mobility. The divider difference is
       near 0.2 and the drop across R1 near 0.17 V.
     - Hand R1 against ngspice at typical (README); tc_trimmed at every corner
   * - The dividers and the TC string bleed current from x, so MA carries less than MP_A delivers. An equation
       that ignores it misses the current by 15% and the model's TC by 240 ppm/C.
     - Breaks model_agreement, then tc_trimmed
     - The bleed is in the hand equation (model/hand_r1.py). It is 0.29 uA, 5.8% of MP_A's 5 uA, with the
       dividers' 0.25 Mohm units.
     - tests/test_hand_r1.py; the model (model/krestel.py) carries the bleed through the string, both
       dividers and the tap tree; model_agreement at every corner
   * - Mirror units sized for matching at gm/I = 10, where the headroom allows only about 0.5 uA per square.
       A pair then misses 0.7% at slow_cold.
     - Breaks output_mismatch
     - Units of 64/6.4 at 0.5 uA per square, 820 um² of gate for each output, cascodes at a quarter of the
       units' density.
     - output_mismatch (30 samples, extracted); the sf -40 C 1.62 V crossings in doc/crossings.rst
   * - The ripple rule allowed 10 to 15 %/V, and a MIM with its met3 plate on vp adds capacitance to ground
       that only extraction shows.
     - Breaks supply_ripple_1mhz
     - MIM on vp with its met3 plate on vdd. Every unit is cascoded and the cascode bias hangs from vdd, so the
       units' gate-drain overlap faces a node that follows vdd.
     - supply_ripple_1mhz on the extracted top; vp's capacitance from doc/vp_capacitance.py
   * - The injector pulled vp to vss, so its current never passed through vdd_su and an injector stuck on could
       not fail startup_branch_current.
     - The branch row could not fail
     - A pmos injector from vdd_su into x, gated by an inverter on vdd_su. Every start-up current is drawn from
       vdd_su.
     - startup_branch_current and codes_branch; the planted fault fault_injector_on
   * - Divider A makes MA inductive above its pole and x resonates. A grounded gate capacitor makes it worse.
     - Oscillation breaks every row
     - No capacitor from a gate to ground. A MIM from x to each gate keeps each divider's ratio above its pole,
       as the floating gate's own input capacitors do, and a MIM from x to vss damps x.
     - core_loop_gain at every corner (peak 0.33 to 0.36)
   * - A trim that zeroes the 25 to 85 C slope puts the vertex at 55 C, and a 1% model error allows a slope
       error that takes the box past 250 ppm/C.
     - Breaks tc_trimmed
     - The trim aims at a chord slope of -0.16% from 25 to 85 C, the centred box of the typical curve. The
       model's slope is held to the transistors' within 0.15% (own row model_slope_agreement).
     - tc_trimmed; model_slope_agreement; tests/test_trim.py has a case with its vertex far from 55 C
   * - Equal ohm steps over ±30% give 2.6% at the lowest R1, a short segment cannot be its own res_high_po,
       and the taps' current shift was not in the R1 range.
     - Erodes trimmed_accuracy
     - R1 is built from one unit (segments of 1/4 to 4 units, base 10.5 units) with a range ratio of 1.74
       that covers the three corners' trims. The worst step, code 30 to 31, is 3.0% at tt and fast_hot, over
       the 2.7% budget.
     - trimmed_accuracy at every corner and crossing, trimmed_accuracy_mismatch over ten samples
   * - The accuracy budget summed to 5.1 to 6.9%.
     - Breaks trimmed_accuracy
     - The budget sums to 4.7% with each line achievable, 4.85% with the R1 step above. The trims give
       0.5 to 1.1% over temperature at the three corners at the model's codes (extracted top).
     - trimmed_accuracy
   * - The assembled top cell would get no DRC, LVS or extraction, so a wiring error between blocks could ship,
       and the top-level vp and x wires would be missing from the extracted rows.
     - A wrong chip passes
     - Every block and the top cell are drawn by the scripts under layout/. signoff/krestel_layout.toml holds all
       five cells to DRC and LVS, and every locked row runs on the flat extraction of the top.
     - drc, lvs and top_function in signoff/krestel_layout.toml; every locked row; fault_layout
   * - A 1 ms ramp could leave the core held at a small current at the detector's trip point. Settling is
       judged against the output's own final value, so a dead reference would pass.
     - A dead reference passes
     - The detector trips at 2.1 to 16 times the current at which the core holds itself up at centred codes
       (make signoff and make crossings, with the start-up's nand), and at least 1.78 times at the code
       extremes in the run that chose the detector, before the nand. The start-up bench compares the final
       outputs of both ramps with the output 100 us after a 10 us ramp.
     - startup_final_match and startup_trip_above_sustain (the project's own rows)
   * - The ripple bench held the trim pins quiet, while in the chip they carry the supply ripple, and the R1
       switches' gate charge couples it into R1.
     - Breaks supply_ripple_1mhz
     - The psrr bench drives every high trim pin from the rippling vdd through 2 kohm with the corner's trimmed
       codes. The R1 segments and switches sit at the vss end of R1.
     - supply_ripple_1mhz
   * - The start-up decided "running" from x through a divider, and x moves with both codes. At tap code 31 with
       R1 code 0 the trip met the operating x and the injector stayed on (2.43 uA at ff 85 C 1.98 V low R,
       0.40 uA at tt).
     - Breaks startup_branch_current at a code pair inside the pins' range
     - The detector senses the mirror's current through a pfet copy on vp, so its off-condition depends on no
       code. The trip lies between the self-holding and the operating current at every corner, crossing and
       code extreme.
     - codes_branch and codes_output_floor (code_extremes.sp), startup_trip_above_sustain and
       startup_trip_below_operating, at the three corners and the crossings
   * - A timed boost lifted the trip to within about 60 mV of the operating x after a fast ramp, where
       extraction or mismatch could cross it.
     - Erodes startup_10us and startup_branch_current
     - Removed with the current detector. Settling is 4.7 to 8.7 us at the three corners and 4.6 to 7.9 us at
       the crossings (extracted top of the compacted floorplan).
     - startup_10us, startup_1ms
   * - ngspice printed time with seven digits, so two steps 20 fs apart read as one time and the start-up post
       stopped on a time axis that did not rise.
     - A row gives no value at a crossing
     - Every deck writes its tables with twelve digits (``option numdgt=12``).
     - tests/test_measure.py keeps a seven-digit table with repeated stamps, which must fail, and the same
       points at twelve digits, which give the known settling time
   * - The codes that decks apply were picked by the supply alone, so a fast corner at 1.62 V took the slow
       corner's codes, and trim_codes_typed compared a crossing's search with the wrong entry.
     - Breaks supply_ripple_1mhz at a crossing (outputs 33% off)
     - One table, bench/codes.csv, keyed by corner name. bench/gen_codes.py writes the decks' defaults
       (bench/codes.sp, the supply rule for the three locked corners only) and the crossings' corner params
       from it. The trim bench compares its result with the entry of SIGNOFF_CORNER and fails on a corner that
       has none.
     - trim_codes_typed and crossing_trim_codes_typed; tests/test_codes.py
   * - A slip in a netlist constant moves the model and the transistors together when the model refits
       everything from block simulations, so model_agreement could not catch it.
     - A planted model fault cannot be caught
     - The model types the design's constants (model/krestel.py, Design) and fits only process quantities
       from unit, switch and mirror simulations (bench/blocks.py, model/fit.py).
     - fault_model_figure (divider b's tap two units off in schematic and layout) fails model_agreement
   * - Benches listed only the leaf blocks and included the schematic top, so the wires between blocks never
       reached an extracted row.
     - Extracted rows miss the top-level wiring
     - krestel_bias is drawn and listed with its layout in signoff/krestel_bias.toml and in the trim bench's
       cell list. Every locked row runs on the flat extraction of the top, and the trim bench takes the top
       from $SIGNOFF_NETLIST alone.
     - Every locked row (source "extracted" in the README); top_function in signoff/krestel_layout.toml
   * - An output switched at its shared gate: pulling MC_i's gate to vdd drives MO_i into triode, and its
       channel charge moves every other output by about 7%. A gate reconnected from vdd collapses every output.
     - Breaks enable_neighbour_peak
     - Each output is steered at its unit's drain by a 2/0.5 nfet to vss, with no switch on vp, vc or the
       output. The steered current returns to the mirror's own substrate ring, away from R1's foot and MA's
       source. The cascode's own channel charge still reaches vc, which the review did not count: with a fast
       edge the other outputs moved 7.6% at slow_cold, and on the extracted top the drain tracks' 31 fF to
       each other moved them 15%. Four 4 pF MIMs from vc to vdd, 230 kohm with 2 pF before each steering gate
       and vdd lines between the drain tracks leave 1.38 to 1.88% (doc/failures.rst).
     - enable_neighbour_peak, enable_neighbour_settle, enable_neighbour_steady, enable_off and enable_on_time
       at the three corners (make signoff, extracted top)
   * - Capacitor plates or enable lines over the resistor arrays load the gates: a vss plate over divider A
       gives ga about 50 fF to ground, a vdd plate over ga, gb or sb couples supply ripple.
     - Erodes startup_10us and supply_ripple_1mhz
     - Every capacitor is a cap_mim_m3_2 stacked by one rule (doc/layout.rst): only the x plate of the gate
       capacitors faces the divider array, the dampers' vss plate covers the feed-forward string and not R1,
       the vp and vc capacitors stand on a vdd sheet over the mirror, and the enable block's and start-up's
       capacitors cover their own strips, never the vp copy or the detector. The enable block's lines run as
       met2 tracks in the channel above the blocks, over no array. On the extracted top ga has 12.0 fF of
       wiring to vss and vp 14.9 fF, against 24.3 fF (the core extracted alone) and 22.0 fF before the
       capacitors were stacked.
     - startup_10us, supply_ripple_1mhz and core_loop_gain at the three corners (make signoff), the crossings'
       start-up and wake rows (make crossings), extracted top; the area goal in signoff/krestel_layout.toml
   * - A wake starts with no head start, unlike a power-up timed from the 1.62 V crossing, so a 10 us aim
       fails at a row's own corner.
     - Breaks wake_time at fast_hot
     - Aim 15 us, own row 20 us, at every corner and crossing. Standby sets det high, so that the injector
       acts the moment ena rises, also after an ena pulse of 200 ns.
     - wake_time and ena_pulse_recovery at the three corners (make signoff), crossing_wake_time at the
       fourteen crossings (make crossings), extracted top
   * - The Verilog model's modes were checked against a model without modes, so a Verilog model that gives
       the bias at the aim (10 us) lets a chip simulation use it before the transistors guarantee it.
     - A chip simulation passes on bias that the silicon does not yet give
     - views/krestel_bias.sv holds every output at zero for 20 us after ena rises or the supply crosses
       1.62 V, and for 5 us after its en_i rises, the rows' limits. Its testbench probes each window 50 ns
       inside and past its end, and the table against the numpy model is a row of the model bench at tt.
     - verilog_model and verilog_table (make signoff); fault_verilog_wake, which shortens the wake window to
       10 us
   * - A vp sink stopped by the detector runs past the running point: about 30 uA, needed to move 45 pF by
       1.15 V in 1.5 us, drives vp about 0.3 V below it, and after a 20 ns ena pulse it would drag a running
       mirror for about 1 us.
     - Breaks the overshoot rows and ena_pulse_recovery
     - The sink stops on current: a 16/3.2 copy on vp with 0.75 Mohm turns it off at about half the running
       current, through nor(cs, en), which also holds it off in standby. A second sink on the same gate takes vc
       to its running level with vp, and both return through vss_su. The two draw 32 to 38 uA for about 1.3 us
       at tt (schematic).
     - wake_overshoot, pulse_overshoot (20 ns to 20 us pulses) and wake_time at the three corners (make signoff,
       extracted top); crossing_wake_overshoot and crossing_wake_time at the fourteen crossings
   * - Outputs released at the trip open into the loop's recovery: the mirror current is still 49% high
       0.7 us after the trip at tt, and the outputs open at about +15 to +25%.
     - Breaks the overshoot rows
     - The steering switches hold every unit's drain at vss from the kick until a timer runs out about 2 us
       after the trip (hold = nor(ht, kt) into go = nor(stby, hold)), and the injector stops with the vp sink, so
       x is driven no higher than the running x needs. With the sinks in place a release at the trip overshoots
       by under 2% on the schematic, so the planted early release is not caught (doc/failures.rst).
     - startup_overshoot, wake_overshoot, pulse_overshoot and dip_overshoot at the three corners (make
       signoff, extracted top); fault_early_release, listed in signoff/pending
   * - A tap capacitor on each gate lengthens ga's tail, since the gate's own capacitance returns to MA's
       source and the tap lags x by 1 to 3 us.
     - Breaks wake_time and dip_restart at high R
     - No tap capacitor. 14 pF from x to gb and 1.15 pF to ga, chosen by the wake at the three corners, and
       divider units of 0.25 Mohm, which halve the tail's time; the TC string's split moved from 21/52 to 15/58
       units so that the dividers' heavier load on the tap leaves the trimmed codes near the centre.
     - wake_time, dip_restart, ena_pulse_recovery and startup_10us at the three corners, the crossings' wake
       and start-up rows (make crossings), core_loop_gain and supply_ripple_1mhz at every corner
   * - A sink on vp or vc draws its current from vdd through the mirror, so a leak raises every output while
       startup_branch_current still reads 0.12 uA.
     - Hides a start-up left on
     - Every sink returns through vss_su, a pin after en3 tied to vss in the chip, with its own ammeter in the
       fixture; the start-up branch rows add vdd_su's and vss_su's currents.
     - startup_branch_current, wake_branch and codes_branch at the three corners; fault_injector_on, whose
       stuck enable leaves the sink's copy drawing 2.4 to 2.7 uA on the extracted top, caught by codes_branch
   * - A detector that never trips would hold every output off, and the 0.42/2 detector mirror spread its 1:3
       ratio by about 20% per sigma.
     - Breaks every output in about one part in two hundred
     - A second timer releases the outputs about 8 us after the kick whatever the detector does. The detector
       mirror is four 1/5 nfets, six times the gate area at the same weak-inversion ratio.
     - startup_trip_mismatch (10 mismatch samples at fast_hot, the corner with the least margin),
       startup_trip_below_operating and startup_trip_above_sustain at the three corners

Budgets of the plan that are not met
------------------------------------

Each of these is inside its limit and outside the share that the plan gave it. Figures are from the run named
in the README.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Budget
     - Figure
     - Decision
   * - Ripple at slow_cold, 5 %/V
     - 7.3 %/V extracted
     - Stays. It was 6.8 %/V before the divider units were halved for the transitions, which were to leave it
       at 7.3 %/V at most. vp's extracted capacitance to nets other than vdd is 143 fF, 0.68% of its 21.1 pF of
       MIM and wiring to vdd; with the gates (about 20 pF more at 1 MHz) the share is near 0.34%. The MIMs cannot go
       over the mirror (capm.10 forbids device edges under a capm), and every fF on vp costs about
       0.04 %/V, so the rest of the margin to the 10 %/V limit is kept by keeping vp's wiring short: the
       start-up sits between the core and the mirror, and the vp track runs between two vdd tracks over a vdd
       plate.
   * - R1 step, 2.7%
     - 3.0% (code 30 to 31)
     - Stays. Half a step adds 0.15% to the accuracy sum, which reaches 4.85% against the 6% limit, and the
       trims at the three corners and the crossings end 0.4 to 1.4% from 10 uA over temperature.
   * - Bleed from x, 5%
     - 5.8% (0.29 uA at 5 uA, model/hand_r1.py)
     - Stays. The divider units were halved to 0.25 Mohm so that the gates' tail decays within the hold after a
       wake, and the dividers now bleed 0.12 uA of it. The hand sizing and the model carry the bleed, and
       model_agreement holds it at every corner.
   * - R1 switches' series resistance, 0.2% of R1
     - 0.38% at code 31 (five 40/0.15 channels), 0.49% with the drawn wiring
     - Stays. The channels' resistance enters R1's value and its temperature coefficient, and both are inside
       what the trim measures on the transistors. Wider switches would couple more of the pins' ripple into R1.
