Design failures
===============

Each failure met while designing, with its cause and the fix. Figures are from ``signoff sim`` runs on the
schematic at the corner named.

Core loop resonance
-------------------
The first core, with the gate dividers alone, had a loop-gain peak of 2.9 at 316 kHz at tt. Each divider's
pole makes its gate lag x, so MA looks inductive and resonates with the 8 pF on x. A MIM from x to each gate
(1.6 pF to ga, 2 pF to gb) holds the divider ratio above the pole, as the input capacitors of the floating
gate do. The peak fell to 0.30 to 0.34 at the three corners, close to the DC loop gain.

Cascode bias referred to vss
----------------------------
The first cascode bias took vc from a resistor to vss. The units' drains then sat at a fixed voltage above vss,
so each unit's gate-drain overlap became capacitance from vp to ground, about 0.3 pF, which the ripple budget
cannot take. vc now hangs from vdd through an 8/4 pmos diode with an nmos sink mirrored from a unit, so the
drains follow vdd.

Slow start after a fast ramp
----------------------------
During a 10 us ramp vp is carried up with vdd by its 45 pF, and only MB, at the x where the detector stops the
injector, can pull it down afterwards. With a 0.42/2 detector the trip sat at x = 0.57 V at fast_hot, MB
carried about 2.6 uA and the outputs settled 56 us after the supply crossed 1.62 V. A detector on x alone
trips at nearly the same x at every corner, while the operating x moves by 150 mV, so its trip could not be
raised far enough at slow_cold without reaching the operating x at fast_hot. The detector now sees x through
a 33/41 divider, close to divider A's ratio, so that its trip follows the operating x, and its pull-up is a
mirror from a resistor reference that does not grow with the supply. For about 25 us after a fast ramp a
timer adds a second pull-up unit, which lifts the trip nearer the operating x while vp is discharged. A 4 pF
MIM from x to gb shortens divider B's slow tail, which had set the last percent of settling at fast_hot. The
outputs now settle 10.4 to 16.1 us after the crossing.

The boosted trip must stay below the operating x. When the core's operating x fell by 25 mV after later
changes, the boost held x high until the timer ran out and fast_hot took 25.9 us, so the divider's tap was
moved down one unit. That left the trip close to the operating x at the code extremes, which is the failure
below.

Start-up held on at the code extremes
-------------------------------------
The detector above decided "running" from x, and the operating x moves with both codes. It is lowest at tap
code 31 with R1 code 0 (0.73 V at tt against 0.82 V at centred codes), where it sat at the detector's trip.
The injector then stayed partly on, and the outputs did not stay within 1% of their final value in 1.2 ms.
The start-up bench, run with the five code pairs on both ramps (branch current averaged over the last 50 us of
1.2 ms), gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Branch at 31/0, 10 us and 1 ms ramps
     - Branch at the other pairs
     - Lowest output at 31/0
   * - tt
     - 0.40 and 0.41 uA, outputs not settled
     - 0.10 uA
     - 5.65 uA
   * - slow_cold
     - 0.084 uA
     - 0.084 uA
     - 6.70 uA
   * - fast_hot
     - 0.87 and 0.89 uA, outputs not settled
     - 0.11 uA
     - 4.92 uA
   * - ff_hot_1v98_rlow
     - 2.43 and 2.44 uA
     - 0.15 uA
     - 6.62 uA

The crossing ff at 85 C, 1.98 V and low R misses the specification's 1 uA. A 100 us run of the same circuit at
the code extremes found 31/0 at 2.0 to 2.4 uA at both ss -40 C 1.98 V crossings too. The codes are pins and
may hold any value, so no choice of trims hides this. The fix is a detector whose off-condition does not depend
on the codes, described next.

Current-sensing start-up
------------------------
The detector now senses the mirror's current. A pfet stack with its gate on vp copies MP_B's current into a
1:3 nmos mirror, which pulls the detector node against sixteen 0.5/15 pull-up units in series. The trip lies at
0.38 to 1.42 uA of MB current over the corners and crossings. This is at least 1.78 times the highest
self-holding current of the five code pairs (slow_cold, 0/0) and at most 1/1.69 of the lowest operating
current (fast_hot, 31/0), from forced-x sweeps of the core at each code pair. The trip moves 3.4 times over
the corners because the pull-up's current follows (vdd - \|VT\|)², so 1.62 V and -40 C set the lower end and
1.98 V the upper end. The copy draws 58 to 80 nA and the pull-up 28 to 80 nA, and the branch reads 0.083 to
0.155 uA at centred codes and at most 0.214 uA over the code extremes.

The first copy was a single 0.5/5 pfet, a hundredth of MP_B's squares. It ran 1/8 to 1/33 of MP_B's current
from 0.05 to 10 uA, because MP_B sits behind its cascode at about 0.2 V of source-drain voltage while the copy
has 1.3 V. A single 0.64/6.4 did little better (1/13 to 1/39). The trip fell to 0.06 uA at tt, 58% below the
self-holding current. Six 4/6.4 units in series form a long channel that the drain voltage moves less, and give
1/47 to 1/51 at 0.5 uA and 1/73 at 5 uA over the three corners.

Injector held off during a fast ramp
------------------------------------
While the supply ramped, the pull-up was too weak to hold det above the inverter's threshold against the
detector's subthreshold current, so the injector was off until 2.5 us after the ramp ended. Settling took 16.4
to 17.0 us at the three corners. 50 fF from det to vdd_su keeps det at the supply during the ramp, and the injector
starts once the supply passes the pfet threshold.

Overshoot of x at 1.98 V
------------------------
With a plain 2/2 injector the current ran from 11 uA at slow_cold to 30 uA at fast_hot. At fast_hot x rose to
1.05 V, 0.3 V above its operating value, and the slow tail of the gate dividers that this excites set the last
percent of settling. A weaker injector slowed slow_cold, where MB must discharge vp's 45 pF from a lower x.
A 2/1 switch with about 23 kohm of res_high_po in series gives 15 to 18 uA at 1.62 V and 25 to 31 uA at
1.98 V. Settling at centred codes is 7.9, 7.2 and 9.3 us at tt, slow_cold and fast_hot.

.. list-table::
   :header-rows: 1

   * - Injector
     - fast_hot
     - slow_cold
   * - 1/4, no capacitor on det
     - 16.9 us
     - 17.0 us
   * - 2/2, 98 fF on det
     - 10.2 us
     - 8.8 us
   * - 2/2, 50 fF on det
     - 9.8 us
     - 8.6 us
   * - 2/2, 32 fF on det
     - 14.2 us
     - 8.4 us
   * - 2/3, 98 fF on det
     - 11.5 us
     - 10.0 us
   * - 3/2, 50 fF on det
     - 15.2 us
     - 7.8 us
   * - 2/1 with 16, 24, 30 or 34 um of resistor, 50 fF on det
     - 14.2, 9.3, 9.7 and 9.9 us
     - 7.1, 7.2, 7.3 and 7.4 us
   * - 2/1 with 24 um, inverter pfet 0.42/4 and nfet 1/0.5
     - 9.5 us
     - 7.3 us
   * - 2/1 with 24 um, copy of three 2/6.4, mirror 1:2, eighteen pull-up units
     - 16.2 us
     - 8.6 us

Settling above the plan's 10 us
-------------------------------
At centred codes four crossings settle later than the plan's 10 us: ff -40 C 1.62 V high R (15.7 us), sf -40 C
1.62 V high R (11.6 us), ss -40 C 1.62 V high R (10.9 us) and ss -40 C 1.98 V high R (10.4 us). The
specification's 20 us is met everywhere. At 1.62 V the injector has the least headroom and MB the most
charge to remove from vp, and a 20 um resistor did not help (15.8 us at ff -40 C 1.62 V high R). On the
extracted top the crossings settle in 6.5 to 13.0 us at centred codes (doc/crossings.rst).

The TC tap code sets how long the outputs take. Tap code 0 settles in 17 to 33 us and tap code 31 in 13 to
25 us at tt, slow_cold, fast_hot and ss -40 C 1.98 V high R, against 6.4 to 12.4 us for the trimmed codes of
the three corners (tap 15 to 19). The slow part follows gb, which creeps for tens of microseconds after x has
settled, so it is the tail of the core's gate dividers, and the start-up only sets how far x is driven above
its running value. The circuit as it stood before this start-up showed the same (24.7 to 34.9 us at tap codes
0 and 31 at tt and fast_hot). In use the trim register holds the trimmed codes, so this is recorded here and
left to the core.

Device bins that fail the kit's parameter check
-----------------------------------------------
A pfet_01v8 of 0.42/20, and any of width 1 um with a length of 10 um or more, stops ngspice with a negative
pclm at ss and -40 C. The sign-off runs set ng_nomodcheck, which hides it. The start-up's pull-up uses sixteen
0.5/15 devices in series instead.

Supply sensitivity from MB's drain
----------------------------------
Line sensitivity was 2.6 to 3.7 %/V. MB's drain is vp, which moves one for one with vdd, and the kit's nfet
shifts its threshold by about 4 mV per volt of drain voltage even at a length of 16 um, so neither a longer MB
nor a cascode (no headroom at slow_cold) helps. 8 Mohm of res_high_po from vdd to sb lifts MB's source by as
much as its drain lowers its threshold. The figure fell to 0.01 to 0.15 %/V.

Mirror ratio
------------
With MP_B an uncascoded diode, its source-drain voltage was 0.9 V above the other units' and the outputs ran
3.5% below twice MB's current. MP_B now has its own cascode and every unit runs at the same voltage.

R1 range and tap position
-------------------------
The first R1 range ended at a current of 12.5 uA at slow_cold, with the tap at code 1. The string, the ratio of
divider A and R1's unit were moved together, because every change of magnitude moves the tap that nulls the
TC. The last trims use tap codes 15 to 19 and R1 codes 6 to 26 over the three corners, so the R1 code has 6
codes of margin at slow_cold and 5 at fast_hot.

Ringing in the trim measurements
--------------------------------
The trim bench first ran its points with ngspice's default trapezoidal integration. The outputs rang from one
time step to the next by about 0.3%, so the trimmed curves wiggled and the box TC read up to 135 ppm/C. With
gear integration the same points lie on a smooth curve, and the box TC fell to 13 to 73 ppm/C (13 to 41 in
the last run). The typical
curve's centred chord slope, taken from the rung data as -0.33%, is -0.16% on the settled data, and the trim
now aims at that.

The model's channel fit
-----------------------
The first model fitted one EKV channel to the nmos unit over all twelve temperatures, with VT quadratic and β
a power of absolute temperature. It agreed with the extracted top within 0.25% at tt and slow_cold, but its
current curved the wrong way over temperature: I(85)/I(25) came out 0.40% lower than the transistors', which
would move the tap by four codes. The residuals of the fit ran from +0.66% of current at -40 C to -0.26% near
0 C, the temperature form of the channel and not the loop. The nmos unit now has its own VT, β and slope factor
at each of the twelve temperatures, with the body, drain and mobility terms shared, and the model follows them
by a cubic spline. The slope then agreed within 0.02% and the current within 0.09% at tt and 0.30% at
slow_cold (trim bench, extracted top).

Layout rules met while drawing
------------------------------
The first device helpers put a tap ring 0.61 um above a transistor's diffusion, where the gate contact bar came
within 0.235 um of the p-tap, and the resistor arrays' rings came within 0.48 um of the res_high_po poly. Both
failed the kit's KLayout deck, and the rings now sit 0.65 um above a transistor and 0.48 um from a resistor.
Implant pieces closer than 0.38 um also fail, so an array gets one psdm or nsdm over the whole ring. The trim
network's first rings left gaps under that spacing (26 psdm.1 errors) and were widened.

The plan placed the vp MIM over the mirror's transistors. The kit's rule capm.10 forbids a diffusion, poly, li or
met1 edge under a capm, so the MIM stands beside the array on the same n-well, with its met3 plate on vdd.

Ripple after extraction
-----------------------
Removing the mirror's estimated wire loads took the ripple at slow_cold from 7.41 to 6.69 %/V, and the
extracted mirror and core, with the schematic top's estimated 30 fF still on vp, gave 8.29 %/V. The mirror
alone puts 98 fF from vp on other nets, mostly the cascoded drains, which follow vdd and cost little. The top
is drawn so that vp's wiring adds little: the start-up sits between the core and the mirror, the mirror is
turned so that its vp port faces the core, and the vp track runs between two vdd tracks over a vdd plate. The
extracted top gives 7.33 %/V.

Slow tail from ga's wiring
--------------------------
The first run of the crossings on the extracted top settled in 21.25 us at ss 85 C 1.62 V high R, against
9.7 us on the schematic. Simulating the extracted core with its parasitic capacitors removed one group at a
time traced it to 57 fF from ga to vss, the 500 um met3 route of ga from the bottom of the divider array up to
cga and MA. That capacitance to ground pulls divider a's fast, capacitive ratio away from x, and the slow
redistribution through the divider left a 1.8% tail in the outputs. The same capacitance moved to x gave
9.4 us. A met1 plate on x now lies under the ga route, and the crossing settles in 12.98 us.

Output switch moving the other outputs
--------------------------------------
The first output switch pulled no_i to vss straight from a nand gate, with a 1 ns edge. The other outputs
jumped by 76% at tt and 7.6% at slow_cold for a few nanoseconds (enable bench, schematic). The steering
collapses no_i in about 50 ns however slowly its gate moves, and the cascode MC_i turns off on the way. Its
channel charge, about 80 fC, leaves vc, whose 3 pF of cascode gates fell by 50 mV, and MO_i's drain overlap
moves vp by about 1 mV. Every other output's drain follows vc, and its capacitance discharges into the output.
A 1 us edge on the steering gate alone left 4.3%, and 30 pF on vc with a 10 ns edge left 1.2%. Two 4 pF MIMs
from vc to vdd, which keep vc following the supply as before, and 230 kohm with 2 pF between each nand and its
steering gate gave 0.75 to 1.25% over the three corners on the schematic, settled within 0.1% in 3.1 us. On the
extracted top, once the drain tracks below were shielded, slow_cold read 2.003% against the 2% limit, the dip
as an output turns back on and its cascode takes its charge from vc again. Two more 4 pF MIMs on vc removed that
dip, and what is left is the drain's step coupled into vp through MO_i's overlap and its wiring.

Output drain tracks side by side
--------------------------------
On the first extracted top the other outputs still jumped by 15% when one was switched, at every corner. The
mirror's four drain tracks ran side by side at 0.8 um pitch in both channels, with 31 fF between neighbours, and
a drain that the steering nfet pulls down within 50 ns dragged its neighbour's drain with it. With those
capacitors taken out of the extracted netlist the peak was 1.3%. A met2 line on vdd now runs between each two
drain tracks, and a met1 one between their bus columns, which leaves 1.3 to 1.4 fF between drains.

Short standby pulse
-------------------
A 200 ns pulse on ena cost 15.4 to 16.3 us of recovery at the three corners (pulse bench, schematic), longer
than a 20 us pulse. The x pull-down empties x within the pulse, but det, which rose only through the 28 to
80 nA pull-up once the copy current stopped, was still low when ena rose, so the injector waited while the core
climbed back on its own. A 0.42/1 pfet from vdd_su to det, on while run is low, sets det in standby, and the
injector acts the moment ena rises. The 200 ns pulse now recovers in 5.4 to 8.9 us.

Standby current read across the wake edge
-----------------------------------------
The first standby figure was 76 nA at tt against 0.5 nA of leakage. The 10 us window ended at the wake, and
the simulator's step straddled the ena edge, so the interpolated end point already held the wake's 44 uA. The
window now ends 1 us before the wake. The mode pins were first driven by a behavioural source of time, which
gives the simulator no breakpoint, so a 20 ns pulse could fall between two 100 ns steps. They are now a pwl
level scaled by vdd.

Recovery judged against a drifting reference
--------------------------------------------
The first recovery figures took each output's mean over the 10 us before the event as the target. At fast_hot
the core's last percent still drifts 30 us after a ramp (10.02 uA at 30 us, 9.94 uA from 65 us on), so the
target sat 0.6% above where the outputs settle, and a 2 us ena pulse read 24.6 us on the extracted top. The
wake, pulse and dip figures now settle to each output's final current, as the start-up rows do, and a final
current more than 5% from the one before the event prints the table's length. The same pulse reads 11.7 us.
The neighbours' steady change is taken against the line through their means before en_i falls and at the end
of the next 9 us, which took out 0.1% of drift at fast_hot.

Transitions
-----------
The power modes left every transition with an overshoot of two to five times the running current and a slow
tail, and dip_restart and the wake at five high-R crossings above 20 us. The circuit now holds the outputs off
until the core runs, kicks vp and vc with bounded sinks that stop on current, and matches each gate's step
ratio to its DC transfer. The attempts, in order (wake after running unless named, schematic):

1. Outputs held at the steering switches while the injector is on and about 3 us after the trip, with a
   release after about 8 us whatever the detector does; a vp sink stopped by a copy at half the running
   current; the injector stopped with the sink; 14 pF on gb; the 16 pF on vc taken out. The wake took 11.9 us
   at tt and 21.7 us at fast_hot, and the dip to 0.8 V 22.8 us at fast_hot. Without the vc MIMs
   enable_neighbour_peak rose to 4.0% at tt, so they were put back (0.81% at tt, 1.10% at slow_cold).
2. The sink's gate, an inverter of inj, floated at 0.55 V in standby after a ramp with ena low, and the sink
   drew 385 nA through vss_su: standby_supply read 447 nA at tt. The gate is now nor(cs, en), held low in
   standby (0.62 nA).
3. ga's MIM scanned with the 0.5 Mohm divider units at fast_hot: 20, 28, 30, 32 and 40 um squares gave
   18.6 us (with 32% overshoot), 19.8, 12.5, 23.4 and 27.4 us. The tail's sign flips between 28 and 30 um and
   its zero moves with the corner: at 29 um the wake took 9.1, 18.3 and 15.6 us (tt, slow_cold, fast_hot) and
   the dip to 0 V 20.0, 14.3 and 24.6 us. A tail of about 8 us through 0.9 to 3.3 Mohm leaves no margin for
   the spread of the gate capacitance.
4. The start-up's copy of six 4/6.4 pfets in series moves its channel charge on its own 0.2 uA when vp
   falls, so det tripped 5.3 us after the wake at fast_hot. Three 2/6.4 in series have the same ratio and a
   quarter of the gate area, and trip 3.5 us after it.
5. Divider units of 0.125 Mohm took the wake to 8.0 to 12.5 us and the dips to 5.5 to 12.8 us, but the
   dividers' load on the tap moved the trimmed tc codes from 17 to 3 to 5 and the centred current by 23%. Units
   of 0.25 Mohm halve the tail's time and move the codes by six, with the current at codes 16/16 12% low
   (function_tt 11.9% against 6%). The TC string's split was moved from 21 units below the taps and 52 above
   to 15 and 58, which puts the trimmed tc codes at 15 to 20 and function_tt at 2.7% on the schematic. The
   bleed from x rises from 0.24 to 0.29 uA, carried in the model and the hand sizing.
6. With 0.25 Mohm units ga's MIM was scanned again: 28, 26, 24 and 22 um squares gave 14.1, 10.5, 6.8 and
   7.6 us at tt, 11.1, 9.0, 6.5 and 5.2 us at slow_cold and 17.6, 12.4, 8.4 and 10.8 us at fast_hot, the last
   with 1.3 to 1.8% of overshoot. 24 um (1.15 pF) stays.
7. vc came down from standby on the bias sink's 5 uA alone, 3 to 5 us after vp, and a release before it had
   settled gave 20% of overshoot at slow_cold. A second sink on sk takes vc to its running level with vp
   through 60 kohm (0.48 V against 0.49 V at tt).

With these the wake takes 6.5 to 8.4 us, the pulses 6.2 to 9.3 us, the dips 3.0 to 15.5 us and the start-up
3.5 to 7.4 us at the three corners, each overshooting by at most 1.7% (schematic).

Start-up trip against a moving reference
----------------------------------------
The detector's trip was swept in the start-up bench after its two 1.2 ms ramps, and ngspice then started
every point of the sweep from gmin stepping: the bench ran for over ten minutes. The sweep is a bench of its
own (trip). Its sweep started at x = 0.2 V, and in 4 of 10 mismatch samples at fast_hot the core held no
self-sustaining state above that, so the post found one equilibrium and gave no figure. The sweep now starts at
0.02 V, the operating point is the highest fall of the net current through zero and the sustaining point the
rise just below it, and a core that rises from the sweep's first point takes that point's current as its bound.
The bench's start-up also joined vp to vc through its two sinks and the shared, floating vss_su, which moved the
equilibria while the sinks were on; its vc now floats on a node of its own.

With that fixed the trip lay only 16% above the sustaining current at slow_cold (0.29 against 0.25 uA,
schematic; 22% extracted), against 50%: the 0.25 Mohm dividers' bleed raised the current that the core needs to
hold itself from about 0.14 uA. Twelve pull-up units instead of sixteen raise the trip by about 1.4 times, to
0.41 uA at slow_cold (+64%), while fast_hot keeps it at 38% of the running current (schematic).

Release that needs no hold
--------------------------
fault_early_release lets the outputs go at the detector's trip. On the schematic the wake then takes 5.2 to
6.3 us and overshoots by 0.8% at most, pulses by 0.9% and dips by 1.9%, against 10%: with vp and vc brought to
their running levels by the sinks, the loop has recovered by the trip. The hold is kept, since nothing else
bounds a release into a loop that has not recovered at every crossing and mismatch sample, and it costs about
2.3 us on every recovery. wake_overshoot does not catch the patch, and the fault stands in signoff/pending.

Limits missed
=============

enable_neighbour_peak is missed against its 1.5% in the last run (below). startup_10us was missed before the
divider start-up was reached, startup_branch_current at the crossing ff 85 C 1.98 V low R by that start-up at
codes 31/0, the project's own startup_trip_above_sustain by the first current-sensing start-up, and
dip_restart until the transitions' changes (Transitions, above).

startup_10us
------------
The limit is 20 us from the supply crossing 1.62 V on a 10 us ramp, at every corner.

1. Detector 0.42/2 on x, injector 1/4, pull-up of four 0.42/20: 56 us at fast_hot.
2. Detector 0.42/8: 22.3 us at fast_hot, 21.7 at tt, 27.5 at slow_cold.
3. Injector 8/4, pull-up of five 0.5/15: 17.4, 17.7 and 18.5 us (tt, slow_cold, fast_hot), met, then 17.0 to
   24.3 us after the divider and R1 changes.
4. Detector behind a divider from x, resistor-referenced pull-up, timed boost, 4 pF on gb: 13.1, 10.4 and
   16.1 us, met.

Also tried on the way, on the core as it stood before the feed-forward and the cascoded diode, each worse at
fast_hot: a Schmitt detector (16.0 us), a stronger boost that lifted the
trip above the operating x (25.4 us), an over-compensated detector divider (22.1 us) and an uncompensated
one (18.4 us, with x swinging from 0.57 to 1.16 V).

startup_trip_above_sustain
--------------------------
The project's own limit is a trip at least 50% above the core's self-holding current at centred codes.

1. Copy 0.5/5, mirror 1:8, twelve pull-up units: -58% at tt (trip 0.06 uA).
2. Copy of six 4/6.4 in series, mirror 1:4, sixteen pull-up units: +41% at slow_cold.
3. The same with mirror 1:3: +97% at slow_cold, met.

enable_neighbour_peak
---------------------
The project's own limit is 1.5% at the three corners, so that the 2% of the output switch's row also holds at
colder cases with a higher supply. On the extracted top the other outputs move by 1.37 to 1.85% (slow_cold),
1.86% before the floorplan was compacted, all three together, +1.7% as en_i falls and -1.6% as it rises, against 0.68 to 1.10% on the schematic. A
common move points at vp: the switched unit's drain falls about 1.3 V, and the extraction adds 11.7 to 14.9 fF
from vp to each unit's drain node to the devices' overlap (doc/vp_capacitance.py), which at slow_cold's gm/I
moves every mirror unit by about a percent.

1. vc's 16 pF of MIM taken out: 4.0% at tt on the schematic, so they stay.
2. vc's MIMs grown to 24 pF (four 55 x 55 um), with the vc sink at 40 kohm: 1.08% at slow_cold on the schematic
   against 1.10%.
3. The steering edge slowed to twice its time (4 pF on each off_i): 1.05% at slow_cold on the schematic, with
   the switch-on time at fast_hot from 1.15 to 2.22 us.

Neither vc nor the edge sets the peak. What remains is the charge from the unit's drain into vp, which a smaller
drain swing or less coupling from the drain tracks to vp would cut; a capacitor from off_i to vp to cancel it
would face vss while running and cost 0.04 %/V of ripple a fF at slow_cold. The row stays in signoff/pending.

dip_restart
-----------
Met since the transitions' changes (Transitions, above). The project's own limit is 20 us from the supply crossing 1.62 V on its way back to every output within 1%,
after a dip to 0.8 V and after one to 0 V, each held 20 us. A dip to 0 V leaves x at 0.23 V and both gate nodes
near 0.24 V at fast_hot, since they discharge only through the string and the dividers while the supply is
down. When the supply returns, x overshoots to 1.0 V before the cascode bias forms, and the gates settle in the
dividers' slow tail.

1. det set high in standby (the pulse repair above): 25.7 us at tt and 35.9 us at fast_hot for the dip to
   0 V (schematic), unchanged.
2. Injector resistor doubled and quadrupled, to lower x's overshoot: 36.4 and 37.2 us at fast_hot (schematic).
3. x discharged to vss during the dip, the effect of a supply-low reset, tried with an ideal switch outside
   the product: 33.2 us at fast_hot. With both gate nodes discharged as well, 13.8 us. A reset of the gate
   nodes needs a drive that works with the supply down and puts switch junctions on ga and gb, where the
   architecture allows no capacitance to ground.

Before the transitions' changes the dip to 0 V restarted in 25.9 us at tt, 18.8 us at slow_cold and 30.8 us at
fast_hot on the extracted top, and the dip to 0.8 V in 15.7 to 20.1 us. A tap capacitor on each gate, the
floating-gate original's second input, was not tried, since the gate's own capacitance returns to MA's source
and not to the tap (doc/design_review.rst). The gates' matched step ratios and the shorter divider units took
the restart to 11.1 us at tt, 6.8 us at slow_cold and 15.6 us at fast_hot (make signoff, extracted top).

crossing_wake_time
------------------
The project's own limit is 20 us from ena rising at every crossing, as at the three corners, where the wake
takes 11.9 to 13.5 us. The run of ``make crossings`` on the extracted top misses it at the five crossings that
combine high R with a slow nfet or pfet: 25.2 us at ss_hot_1v62_rhigh, 24.4 us at ss_cold_1v62_rhigh, 23.7 us at
fs_hot_1v62_rhigh, 21.6 us at ss_cold_1v98_rhigh and 21.0 us at sf_cold_1v62_rhigh. The start-up at those
crossings grew in the same change, to 17.8 us at ss_hot_1v62_rhigh against 13.0 us before the power modes. The
16 pF on vc, which the start-up grew with at the three corners (see the review's budgets), are not the cause of
the wake: with the four vc MIMs taken out of that crossing's extracted netlist, its wake still takes 25.0 us.
The cause is not found yet, no repair has been tried, and the row stands in signoff/pending.


Gate line over the substrate in the compacted core
--------------------------------------------------
With the gate capacitors moved over the divider array, ga first kept its met3 channel over a met1 plate on x
beside the array. Its extracted capacitance to vss came out above the earlier core's 24 fF. ga now runs on met5
over the met4 x plate from its tap to cga and on to MA's gate, which leaves 12 fF to vss (extracted core
alone), most of it the fringe of ga's met5 edges.

Code lines beside sb
--------------------
In the compacted trim network the code inverters first stood above R1, and a code line then passed 0.35 um
from sb's riser with 2.2 fF to it, which would couple the trim pins' edges and ripple into sb. The inverters
now stand in a band between R1 and the tap tree, and tc4 to tc0 cross the tree's top on met4, clear of sb.

vp plate edge on the substrate
------------------------------
Over the mirror's vdd sheet the vp capacitors' met5 plate first gave about 8 fF of vp to vss in Magic's
extraction, the fringe of the plate's edge near the sheet's edge. A met5 ring on vdd round the plate takes it,
and vp's capacitance to vss on the extracted top fell from 22.0 to 14.9 fF.

Outputs under the vdd sheet
---------------------------
The mirror's output and x lines first ran on met2 under the met4 vdd sheet alone. Each output then had about
10 fF to vdd, which adds supply ripple to the output, and two neighbouring outputs shared about 7 fF, against
0.6 to 1.4 fF between two outputs in the earlier mirror. They now run under a met3 plate on vss with a
vss line between each two.
