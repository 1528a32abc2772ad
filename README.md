# KRESTEL-BIAS

KRESTEL-BIAS is a trimmed, temperature-compensated 10 uA bias current reference for the LNA, mixer, VCO and
LO-buffer bias of a 2.4 GHz transceiver on SKY130. It sources four outputs from 1.62 to 1.98 V and -40 to
85 C. After trim each output is to stay within ±6% of 10 uA at every corner.

The core is a beta-multiplier whose two nmos gates are driven through res_high_po dividers. They stand in for
the two-input floating-gate transistors of the source design (Raj and Suresh Babu, *Programmable Temperature
Insensitive Voltage and Current Reference using Floating Gate MOSFETs*, section IV). SKY130 has no floating
gate, and a floating node has no DC solution, so the divider ratio plays the part of C1/Ctotal and a MIM from
x to each gate keeps that ratio above the divider's pole. The second input of each divider is a tap on the
reference's own string from x to vss, never the supply. The tap sets how much of the threshold voltage enters
the loop, which trims the temperature coefficient, and a 5-bit R1 code then trims the magnitude.

The whole circuit is transistor level and works at the three locked corners. It is not drawn yet, and the
model, the trim register and three of the four planted faults are not built yet (see `signoff/pending`).

## Block diagram

```
 vdd ──────┬──────────────────────────────────────────┬────────────────────┐
           │ krestel_mirror                           │                    │
           │  MP_B+MPC_B ── vp ── MP_A+MPC_A           │  MO0..3 + MC0..3   ├──► iout0..iout3
           │     │          │  MIM vp-vdd  │ x        │  (two units each,  │    LNA, mixer,
           │     │          │              │          │   cascoded)        │    VCO, LO buffer
 vdd_su ─┐ │     │                         │          └────────────────────┘
  krestel_startup: pfet copy on vp, 1:3 nmos detector, pull-up, inverter, pmos injector into x
           │     │ vp                      │ x ── MIM x-vss
           │ krestel_core: MB (4 units) ◄─ divider b (x, tap)   divider a (x, tap) ─► MA
           │     │ sb                      │            MIM x-gb         MIM x-ga
           │ krestel_trim: R1 base + 5-bit segments at the vss end, vdd-to-sb feed-forward,
           │               TC string x..vss with a 32-way nmos tap tree
 vss ──────┴─────┴─────────────────────────┴─────────────────────────────────────
           tc4..tc0, r14..r10 (static CMOS levels)
```

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vdd_su | supply | start-up supply, tied to vdd in the chip; every start-up current flows through it |
| iout0..iout3 | out | 10 uA sourced each |
| tc4..tc0 | in | TC tap code, a higher code gives a higher TC |
| r14..r10 | in | R1 code, a higher code gives more current |

| block | file |
|---|---|
| start-up | cells/krestel_startup.spice |
| core | cells/krestel_core.spice |
| trim network | cells/krestel_trim.spice, typed out by cells/gen_trim.py |
| mirror | cells/krestel_mirror.spice |
| top | cells/krestel_bias.spice |

## Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads), run by
`make signoff` at the commit that last changed this table. The table is printed by `doc/results.py` from that
run's `build/signoff/krestel_bias/spec/values.csv`. The last seven rows are the project's own.

| row | limit | unit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|---|
| function_tt | ≤ 6 | % | 2.217 |  |  | schematic |
| function_corners | ≤ 30 | % | 2.217 | 20.29 | 18.58 | schematic |
| trimmed_accuracy | ≤ 6 | % | 0.606 | 0.5204 | 1.058 | schematic |
| tc_trimmed | ≤ 250 | ppm/C | 15.6 | 38.33 | 40.37 | schematic |
| line_sensitivity | ≤ 2 | %/V | 0.001647 | 0.1823 | 0.2531 | schematic |
| supply_ripple_1mhz | ≤ 10 | %/V | 3.72 | 7.363 | 2.936 | schematic |
| startup_10us | ≤ 20 | us | 7.945 | 7.206 | 9.333 | schematic |
| startup_1ms | ≤ 20 | us | 0 | 0 | 0 | schematic |
| startup_branch_current | ≤ 1 | uA | 0.1179 | 0.1084 | 0.1356 | schematic |
| output_mismatch | ≤ 0.7 | % | 0.3268 |  |  | schematic |
| quiescent_tt | ≤ 80 | uA | 20.74 |  |  | schematic |
| model_agreement | ≤ 1 | % | pending |  |  | not built |
| core_loop_gain | ≤ 0.9 |  | 0.3455 | 0.3226 | 0.3617 | schematic |
| tc_trimmed_stretch (stretch) | ≤ 100 | ppm/C | 15.6 | 38.33 | 40.37 | schematic |
| output_noise_stretch (stretch) | ≤ 10 | pA/rtHz | 5.422 | 5.567 | 5.037 | schematic |
| logic_bench | ≤ 0 |  | pending |  |  | not built |
| logic_reset | ≤ 0 |  | pending |  |  | not built |
| flow_routed | ≤ 0 |  | pending |  |  | not built |
| flow_setup_slack | ≥ 0 | ns | pending |  |  | not built |
| flow_hold_slack | ≥ 0 | ns | pending |  |  | not built |
| startup_final_match | ≤ 1 | % | 1.462e-06 | 3.453e-09 | 8.065e-05 | schematic |
| startup_trip_above_sustain | ≥ 50 | % | 494.4 | 96.83 | 1418 | schematic |
| startup_trip_below_operating | ≥ 50 | % | 82.87 | 93.14 | 65.48 | schematic |
| codes_branch | ≤ 1 | uA | 0.167 | 0.1654 | 0.1762 | schematic |
| codes_output_floor | ≥ 3 | uA | 5.58 | 6.749 | 4.75 | schematic |
| trim_in_range | ≤ 0 |  | 0 | 0 | 0 | schematic |
| trim_codes_typed | ≤ 0 |  | 0 | 0 | 0 | schematic |

The trim at each corner (trim bench, transistor level) gives these codes, which `bench/codes.sp` types for the
ripple, line, noise and quiescent benches:

| corner | tc code | r1 code | worst output error, -40 to 85 C | box TC |
|---|---|---|---|---|
| tt | 17 | 18 | 0.61% | 16 ppm/C |
| slow_cold | 15 | 6 | 0.52% | 38 ppm/C |
| fast_hot | 19 | 26 | 1.06% | 40 ppm/C |

![trimmed outputs](doc/trimmed_current.png)

![start-up](doc/startup.png)

Both plots are drawn by `doc/plots.py` from the same run's tables (schematic).

## Set-up

`signoff` is a required tool. It must be on the PATH with ngspice and the SKY130 kit under `$PDK_ROOT`. Only a
run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in
`signoff/pending`.

```
make test       # installs numpy, scipy and pytest, then runs the tests
make signoff    # the whole sign-off run, then the pending list
```

`bash .ci/run` runs both. A whole CI run from a fresh clone took 101 s on 8 cores. `make func CORNER=slow_cold`
runs one bench at one corner, and `make mismatch` runs the 30-sample mismatch bench.

## Sizing R1 by hand

R1 follows from the loop with the divider ratios, the threshold term, the body effect of MB and the bleed from
x (model/hand_r1.py):

    I_B·R1 = (1 + δ)(VT + Vov_A) - VT - ΔVT_body - Vov_B,   1 + δ = g_B / g_A
    g_A = a_A + (1 - a_A)·t,   g_B = a_B + (1 - a_B)·t,   I_A = I_B - x/R_net

a_A = 21/32 and a_B = 30/32 are the divider ratios, t is the tap ratio (0.422 at code 16 with the dividers
loading the tap), VT = 0.501 V and β = 391 uA/V² come from a square-law fit of the nmos unit at 1.25 and
4.75 uA (tt, 25 C), and ΔVT_body = 43 mV at 0.185 V of source voltage. The feed-forward adds
(vdd - sb)/8 Mohm to R1's current. With δ = 0 and I_A = I_B this is the specification's
I = 2/(R1²β)(1 - 1/√K)².

At tt, 25 C and 1.8 V, codes 16/16 (ngspice operating point on the schematic):

| quantity | hand (model/hand_r1.py) | ngspice |
|---|---|---|
| R1 for I_B = 5 uA | 31.9 kohm | |
| R1 at code 16, sb over R1's current | | 32.9 kohm |
| I_B at that R1 | 4.76 uA | 4.89 uA |
| x | 0.815 V | 0.816 V |
| sb | 0.163 V | 0.167 V |
| tap ratio | 0.422 | 0.425 |
| bleed from x | 0.24 uA | |

The hand equation gives 3% less current than ngspice at code 16. The bleed is 4.8% of MP_A's current,
within the 5% that the budget allows.

## Design notes

The trim aims at a chord slope I(85)/I(25) - 1 of -0.16%. This centres the box of the typical curve over -40 to
85 C instead of zeroing the 25 to 85 C slope. A tap step moves the TC by about 16 ppm/C and the current by
about 1.6%. The R1 code's worst step, code 30 to 31, is 3.0%.

MB's drain is vp, which moves with vdd, and the kit's nfet lowers its threshold by about 4 mV per volt of drain
voltage even at long channel lengths. 8 Mohm from vdd to sb cancels this, which took the line sensitivity from
2.6 to 3.7 %/V down to the figures above. The R1 segments and their switches sit at the vss end of R1, where
the charge that their gates couple from the trim pins lands on a low impedance. The ripple bench drives every
high trim pin from the rippling supply with each corner's trimmed codes.

The start-up senses the mirror's current, so its off-condition does not depend on the codes. A pfet copy on vp
feeds a 1:3 nmos mirror that pulls the detector node against a long pull-up, and an inverter turns the pmos
injector into x fully off once the mirror carries more than the trip current. The trip lies at 0.38 to
1.42 uA of MB current over the corners and crossings, at least 1.78 times the core's self-holding current
and at most 1/1.69 of its operating current at any of the code extremes. The codes bench starts the reference
at codes 0/0, 0/31, 31/0, 31/31 and 16/16 and steps the pins between extremes while it runs.

Figures that meet their limits but not the plan's budgets: the ripple at slow_cold (7.4 %/V against a budget
of 5), the R1 step (3.0% against 2.7%), and the start-up's settling at four crossings at 1.62 V or high R
(10.4 to 15.7 us against 10 us). At TC tap codes 0 and 31 the outputs settle in 13 to 33 us, because the gate
dividers' slow tail grows away from the centre of the tap range. The trims use tap codes 15 to 19, which
settle within 12.4 us.

The failures met on the way are in `doc/failures.rst`, and the review of the plan is in
`doc/design_review.rst`.
