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

The whole circuit is transistor level and works at the three locked corners. Every block and the top cell are
drawn. The model, the trim register and three of the four planted faults are not built yet (see `signoff/pending`).

## Block diagram

```
 vdd ──────┬──────────────────────────────────────────┬────────────────────┐
           │ krestel_mirror                           │                    │
           │  MP_B+MPC_B ── vp ── MP_A+MPC_A           │  MO0..3 + MC0..3   ├──► iout0..iout3
           │     │          │  MIM vp-vdd  │ x        │  (two units each,  │    LNA, mixer,
           │     │          │              │          │   cascoded)        │    VCO, LO buffer
 vdd_su ─┐ │     │                         │          └────────────────────┘
  krestel_startup: divider from x, detector, reference pull-up, timed boost, pmos injector into x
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
run's `build/signoff/krestel_bias/spec/values.csv`. The last five rows are the project's own.

| row | limit | unit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|---|
| function_tt | ≤ 6 | % | 2.638 |  |  | schematic |
| function_corners | ≤ 30 | % | 2.638 | 19.78 | 18.92 | schematic |
| trimmed_accuracy | ≤ 6 | % | 0.179 | 1.064 | 1.389 | schematic |
| tc_trimmed | ≤ 250 | ppm/C | 13.34 | 41.46 | 38.05 | schematic |
| line_sensitivity | ≤ 2 | %/V | 0.005878 | 0.1939 | 0.251 | schematic |
| supply_ripple_1mhz | ≤ 10 | %/V | 3.755 | 7.406 | 2.954 | schematic |
| startup_10us | ≤ 20 | us | 13.08 | 10.41 | 16.07 | schematic |
| startup_1ms | ≤ 20 | us | 0 | 0 | 0 | schematic |
| startup_branch_current | ≤ 1 | uA | 0.1016 | 0.08403 | 0.1114 | schematic |
| output_mismatch | ≤ 0.7 | % | 0.3811 |  |  | schematic |
| quiescent_tt | ≤ 80 | uA | 20.64 |  |  | schematic |
| model_agreement | ≤ 1 | % | pending |  |  | not built |
| core_loop_gain | ≤ 0.9 |  | 0.3479 | 0.3251 | 0.3641 | schematic |
| tc_trimmed_stretch (stretch) | ≤ 100 | ppm/C | 13.34 | 41.46 | 38.05 | schematic |
| output_noise_stretch (stretch) | ≤ 10 | pA/rtHz | 5.431 | 5.582 | 5.04 | schematic |
| logic_bench | ≤ 0 |  | pending |  |  | not built |
| logic_reset | ≤ 0 |  | pending |  |  | not built |
| flow_routed | ≤ 0 |  | pending |  |  | not built |
| flow_setup_slack | ≥ 0 | ns | pending |  |  | not built |
| flow_hold_slack | ≥ 0 | ns | pending |  |  | not built |
| startup_final_match | ≤ 1 | % | 1.849e-05 | 0 | 0.0004933 | schematic |
| startup_trip_above_sustain | ≥ 50 | mV | 273.9 | 235.2 | 316.4 | schematic |
| startup_trip_below_operating | ≥ 50 | mV | 85.41 | 93.33 | 80.17 | schematic |
| trim_in_range | ≤ 0 |  | 0 | 0 | 0 | schematic |
| trim_codes_typed | ≤ 0 |  | 0 | 0 | 0 | schematic |

The trim at each corner (trim bench, transistor level) gives these codes, which `bench/codes.sp` types for the
ripple, line, noise and quiescent benches:

| corner | tc code | r1 code | worst output error, -40 to 85 C | box TC |
|---|---|---|---|---|
| tt | 17 | 18 | 0.18% | 13 ppm/C |
| slow_cold | 15 | 6 | 1.06% | 41 ppm/C |
| fast_hot | 19 | 26 | 1.39% | 38 ppm/C |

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

`make layout` draws every cell into `build/gds/` (klayout.db, from PyPI's klayout package), and `make signoff` runs it first.
`bash .ci/run` runs both. A whole CI run from a fresh clone took 101 s on 8 cores. `make func CORNER=slow_cold`
runs one bench at one corner, and `make mismatch` runs the 30-sample mismatch bench.

## Layout

One klayout.db script, `layout/krestel_bias.py`, draws each block as its own cell and the top cell krestel_bias
that places and wires them, and writes `build/gds/CELL.gds`. `signoff/krestel_layout.toml` holds every cell to
zero DRC errors (the kit's KLayout deck and Magic's full rules), an LVS match and a row of its own on that cell
alone. The core's row, core_divider_ratio, has a bench (`bench/core_divider.sp`) that forces x to 0.8 V and the
tap to 0.34 V and compares both gate ratios with 21/32 and 30/32. The other rows are described with their blocks
below. `signoff/krestel_bias.toml` gives every cell its layout, so every locked row simulates extracted netlists.
A bench that instances the top gets the top's flat extraction, wires between blocks included, and the blocks stay
listed for the benches that instance them alone.

The device helpers at the top of the script are drawn from layers and are DRC-clean by construction for every
size that the blocks use:

| helper | draws |
|---|---|
| `mos(cell, kind, x, y, w, l, nf, contact_width)` | nfet_01v8 or pfet_01v8, nf fingers on one diffusion, a poly bar joining the gates above it, source and drain columns on met1 (a contact_width of 0.53 gives each column two licon and two mcon columns); returns the columns, the gate's met1 and the closest ring edge |
| `strap(cell, device, columns, y0, y1)` | met2 across chosen source and drain columns |
| `tap_strip(cell, kind, box)`, `ring(cell, kind, box)` | substrate or n-well tap with contacts to met1, and a ring of four such strips (an n ring fills its inside with n-well) |
| `res_high_po(cell, x, y, w, l)` | res_high_po strip with its 0.19 x 2.0 um head contacts, li and met1 heads |
| `cap_mim(cell, x, y, w, l)` | cap_mim_m3_1, capm reached on met4, bottom plate on the surrounding met3 |
| `via_stack(cell, box, bottom, top)`, `rect`, `wire`, `label` | cuts and pads from li to met4, rectangles, manhattan wires and port labels |

The core is 110 by 510 um (56,178 um²). Its divider array holds 68 identical 0.35 x 500 um strips in one guard
ring, two dummies at each end and dividers a and b in a b b a order, so that both serpentines have the same
centroid. MA and MB form one row (dummy, b, b, a, b, b, dummy) in its own ring, mirrored about MA. The MIMs stand
in a column beside the array: cgb and cga with their met3 plates on x, the two dampers with theirs on vss. Every
port is on met3 at the top edge.

| port | x (um) | metal |
|---|---|---|
| x | 3.02 | met3 |
| tap | 54.48 | met3 |
| vss | 98.9 | met3 |
| vp | 101.25 | met3 |
| sb | 103.25 | met3 |

With the extracted core and the other blocks as schematics, `signoff sim` gives:

| bench figure | tt | slow_cold | fast_hot | schematic core, tt / slow_cold / fast_hot |
|---|---|---|---|---|
| stab.loop_gain_peak | 0.3506 | 0.3279 | 0.3662 | 0.3479 / 0.3251 / 0.3641 |
| func.iout_err_pct | 2.637 | 19.78 | 18.92 | 2.638 / 19.78 / 18.92 |
| psrr.ripple_pct_per_v | 3.983 | 7.731 | 3.132 | 3.755 / 7.406 / 2.954 |

The ripple rises mostly through vp, whose extracted capacitance to other nets is 11 fF in the core (4 fF to
gb and 4 fF to vss); each femtofarad on vp adds about 0.04 %/V at slow_cold.

The mirror is 248.2 by 104.8 um (26,016 um²). Its eleven 64/6.4 units (MP_A, MP_B, MOB and the eight output
units) are split into halves of two 16 um fingers and placed in two rows on one diffusion each, with a dummy finger
at both ends of every row. Row 2 holds the units of row 1 turned about the centre, so every unit has its centroid
at the centre of the array. One poly line carries vp along each row under a met1 strap. The drains run down to
met2 tracks under each row, and a met1 bus at the left joins the two channels. The cascodes and MCB stand beside
row 2 inside the same n-well ring, and MND and MNS share one diffusion outside it. The vp MIM (4 x 50 x 50 um) is
placed above the array, not over it, because capm.10 of the periphery rules allows no diff, poly, li or met1 edge
under a capm (the kit's sky130A.lydrc checks it, the sky130A_mr.drc deck that signoff runs does not). Its met3
plate is on vdd and the n-well runs on under it. The mirror's own row, mirror_ratio (`bench/mirror.sp`), pulls
5 uA from vp, holds x and the outputs at 0.8 V and compares each output with twice the input.

| port | x (um) | metal |
|---|---|---|
| vdd | 11.29 | met3 |
| vss | 14.29 | met3 |
| vp | 169.84 | met3 |
| x | 180.31 | met3 |
| iout0 | 189.34 | met3 |
| iout1 | 200.95 | met3 |
| iout2 | 212.56 | met3 |
| iout3 | 224.17 | met3 |

Every port reaches the bottom edge. Extracted, vp has 98.5 fF to nets other than vdd: 73.5 fF to the six
cascoded drain nodes (na, nd, no0 to no3, mostly each unit's drain contacts beside its own gate), 16.1 fF to vss,
6.1 fF to vn and 2.6 fF to vc. Its capacitance to vdd is the 20.1 pF MIM and 1.06 pF of wiring, and the whole node
shows 41.5 pF at 1 MHz with the gates (tt). About 12 fF of the 16 fF to vss is the fringe that Magic gives the
capm edges, which a lone 50 um cap on n-well shows too (4 fF).

| bench figure | schematic, wire loads | schematic, no wire loads | mirror extracted | core and mirror extracted |
|---|---|---|---|---|
| mirror.ratio_err_pct, tt / slow_cold / fast_hot | | 0.0111 (tt) | 0.0037 / 0.0131 / 0.0028 | |
| func.iout_err_pct, tt | 2.638 | 2.638 | 2.624 | 2.624 |
| psrr.ripple_pct_per_v, slow_cold | 7.406 | 6.687 | 7.974 | 8.289 |
| mismatch.pair_pct sigma, tt, 30 samples | | | 0.362 | 0.382 |
The trim network is 85.8 by 510 um (43,746 um²). The feed-forward's 16 strips of 0.35 x 500 um stand in one
column at the left with two dummies at each end, and both of its ends are at the top. The rest of the block is a
column of rings on a vss spine: the five R1 switches at the top, the R1 array, the tap tree with its inverters, and
the TC string in four tiers. The R1 array holds the 25 units of 1.41 x 8.8 um and two dummies at each end. The base
and the segments are interleaved symmetrically about s2, so that every segment has the base's centroid; from the
left edge to the centre the units are s0, half pair, s0, then base units alternating with s1, s4, s3 and s4. Each
head reaches its net on met2 tracks above or below the array, and each segment node rises on 1 um of met3 to the
strap of its switch. The switches (nf 8, two contact columns) stand in chain order, so neighbours share a strap and
the switch current stays inside the row, and R1's current returns on its own vss port above sw0. The TC string's
strips are 1.66 um apart, so that each of the 32 taps rises in its own column into level 0 of the tree above the
step tier (s31 to s0, 31 units). rbot (21 units) and rtop (52 units, in two tiers) fill the tiers below. Each
level of the tree is one row with its tc and tcb lines on met2, and each level's inverter stands at the end of its
row with the five pfets in one n-well.

| port | x (um) | metal |
|---|---|---|
| vdd | 2.605 | met3 |
| x | 18.16 | met3 |
| sb | 29.585 | met3 |
| r14, r13, r12, r11, r10 | 34.595, 42.645, 50.695, 58.745, 66.795 | met3 |
| vss | 70.92 | met3 |
| tap | 80.87 | met3 |
| tc4, tc3, tc2, tc1, tc0 | 81.77, 82.67, 83.57, 84.47, 85.37 | met3 |

Every port is at the top edge. The trim network's row, trim_r1_match, has a bench (`bench/trim_r1.sp`) that holds sb
and vdd at 0.17 V, so that the feed-forward carries no current. It compares R1 at codes 0, 16 and 31 with 18.25,
14.25 and 10.5 units of the kit's 1.41 x 8.8 um resistor plus none, one and five of the kit's 40/0.15 switch, both
simulated in the same deck. The limit of 0.1% is under a tenth of the smallest step (a quarter unit, 1.4% of R1 at
code 0).

| corner | R1 at codes 0, 16, 31 (kohm) | error, extracted | error, schematic |
|---|---|---|---|
| tt | 42.02, 32.83, 24.27 | 0.0019% | 0.0049% |
| slow_cold | 34.75, 27.15, 20.08 | 0.0075% | 0.0069% |
| fast_hot | 49.66, 38.80, 28.69 | 0.029% | 0.0044% |

With the extracted core and the other blocks as schematics, `signoff sim` at tt gives the same trim with the trim
network extracted as with its schematic:

| bench figure | trim network schematic | trim network extracted |
|---|---|---|
| trim.tc_code, trim.r1_code | 17, 18 | 17, 18 |
| trim.slope_pct | -0.2015 | -0.2018 |
| trim.trim_current_ua | 10.018 | 10.018 |
| trim.iout_err_pct | 0.179 | 0.178 |
| trim.tc_ppm | 13.34 | 13.26 |
| func.iout_err_pct | 2.637 | 2.638 |
| stab.loop_gain_peak | 0.3506 | 0.3509 |
| psrr.ripple_pct_per_v at slow_cold | 7.731 | 7.679 |

The extracted wiring adds 25 fF to x (22 fF of it to vss, along x's met3 up the left edge), 12 fF to the tap
(4.2 fF to tc4 and 2.9 fF to vdd on the neighbouring met3) and 8 fF to sb. Sign-off extracts capacitance only.
Magic's resistance extraction (`parasitics = "rc"`, tried outside sign-off) puts the switch row's wiring at 27 ohm
at code 31, mostly licon contacts, against 93 ohm for the five switches themselves. Together that is 0.49% of R1
at that code. The plan budgets 0.2%, and the schematic's switches alone take 0.38%. The same extraction adds about
10 ohm at the top head of every res_high_po strip and under 1 ohm at the bottom head, even for two strips joined
by plain met1. The kit's model already counts the heads, so trim_r1_match runs on the capacitance-only netlist.

The start-up is 46.1 by 31.0 um (1,430 um²). One n-well ring on vdd_su holds every pfet. The six 4/6.4 units
of the vp copy share one diffusion along the top, under the port edge. The sixteen 0.5/15 pull-up units follow
in eight rows of two, joined on met2 at alternate ends, with their gates on a vss spine down the middle of the
rows. The bay at the right holds the inverter's pfet, the injector and the 5 x 5 um det MIM, whose met3 plate is
on vdd_su. The detector (the diode and its three 0.42/2 units on one diffusion) and the inverter's nfet stand in
a substrate ring below, and the injector's 0.35/24 resistor has a guard ring of its own at the right, with x at
its top head. nd runs on met3 from the copy's drain down the bay to the diode.

| port | x (um) | metal |
|---|---|---|
| vp | 1.98 | met3 |
| vdd_su | 35.97 | met3 |
| x | 43.495 | met3 |
| vss | 45.34 | met3 |

vp is the copy's gate bar and a short riser to its port, nearly all of it over the n-well. Extracted, it has 15.9 fF to vdd_su,
3.6 fF to the copy's own inner nodes, 0.5 fF to nd and 1.9 fF to vss. The pull-up rows stand 2.8 um below the
copy because their gates are on vss. At 0.8 um, vp had 3.2 fF to vss. Most of the rest is the fringe that Magic
gives the gate poly over the n-well, since a copy alone in its ring shows 1.6 fF.

The start-up's own row, startup_branch_alone (`bench/startup_block.sp`), holds vp with one 64/6.4 mirror unit
as a diode at 5 uA, which is the running vsg at each corner, and x at 0.8 V. It measures the current from vdd_su
against the specification's 1 uA. A second copy of the block with vp on vdd_su sees no mirror current, so its
injector turns on. Its current into x is compared with the kit's own 2/1 pfet and 0.35/24 resistor in series
with the gate on vss.

| corner | vsg (V) | branch while running (uA) | injector, mirror off (uA) | injector against the kit's devices |
|---|---|---|---|---|
| tt | 1.149 | 0.117 | 27.42 | 1.5e-6% |
| slow_cold | 1.252 | 0.094 | 20.21 | 4.8e-6% |
| fast_hot | 1.050 | 0.145 | 29.89 | 1.0e-6% |

The extracted block and its schematic give the same figures to the digits shown.

The top cell is 514.1 by 524.3 um (269,576 um²). The blocks stand 8 um apart with their port edges level, from
the left the trim network, the core, the start-up and the mirror. The mirror is turned by 180 degrees because its
ports are on its bottom edge. A channel of met2 tracks above the blocks (tap, sb, x, vss, vdd, vp, vdd) joins the
shared nets, and a met1 plate on vdd lies under the vp track and its two vdd neighbours. The start-up stands
between the core and the mirror, so the vp track is 149 um long. Each pin rises on met3 to the top edge and is
labelled there. A pin that also has a track leaves the channel only at its labelled stub. The start-up's vss
therefore ends on the vss track below vp, which takes 0.16 fF off vp's capacitance to vss.

| pin | x (um) | metal |
|---|---|---|
| vdd | 2.73 | met3 |
| r14, r13, r12, r11, r10 | 34.72, 42.77, 50.82, 58.87, 66.92 | met3 |
| vss | 71.045 | met3 |
| tc4, tc3, tc2, tc1, tc0 | 81.895, 82.795, 83.695, 84.595, 85.495 | met3 |
| vdd_su | 247.85 | met3 |
| iout3, iout2, iout1, iout0 | 289.97, 301.58, 313.19, 324.8 | met3 |

The top's own row, top_function, runs `bench/func.sp` on the drawn top at tt and holds it to the specification's
6%. It gives 2.204%, the same as the schematic top.

The locked rows below ran on the extracted top with `signoff sim signoff/krestel_bias.toml BENCH --corner C`.
Before, the other three blocks were extracted and the start-up and the top were schematics, with the estimated
wire loads on x, vp, sb and the tap.

| bench figure | corner | schematic top | extracted top |
|---|---|---|---|
| func.iout_err_pct | tt | 2.204 | 2.204 |
| startup.settle_10us_us | tt | 9.783 | 9.873 |
| startup.settle_1ms_us | tt | 0 | 0 |
| startup.branch_ua | tt | 0.116 | 0.116 |
| startup.trip_ua | tt | 0.8801 | 0.8801 |
| psrr.ripple_pct_per_v | slow_cold | 8.181 | 7.325 |
| trim.tc_code, trim.r1_code | tt | 17, 18 | 17, 18 |
| trim.iout_err_pct | tt | 0.618 | 0.618 |
| trim.tc_ppm | tt | 15.12 | 15.12 |
| trim.iout_err_pct, worst of 10 mismatch samples | tt | 1.527 | 1.424 |
| trim.tc_ppm, worst of 10 mismatch samples | tt | 33.75 | 32.13 |

The flat extraction's samples are other draws than the schematic's, so the mismatch rows are not compared
sample by sample. The ripple falls because the extracted vp has 24.3 fF to vss in all, where the schematic top
carried an estimated 30 fF. `python3 doc/vp_capacitance.py build/extracted/krestel_bias.spice` gives 21.10 pF
from vp to vdd (the 20 pF MIM and 1.10 pF of wiring), 16.1 fF to vdd_su, 73.5 fF to the mirror's six cascoded
drain nodes and 135.4 fF to nets other than vdd in all, which is 0.642% of its capacitance to vdd.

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
| R1 for I_B = 5 uA | 31.8 kohm | |
| R1 at code 16, sb over R1's current | | 32.9 kohm |
| I_B at that R1 | 4.72 uA | 4.87 uA |
| x | 0.813 V | 0.815 V |
| sb | 0.162 V | 0.167 V |
| tap ratio | 0.422 | 0.425 |
| bleed from x | 0.28 uA | |

The hand equation gives 3% less current than ngspice at code 16. The bleed is 5.6% of MP_A's current,
over the 5% that the budget allows, because the start-up detector's divider adds 0.04 uA.

## Design notes

The trim aims at a chord slope I(85)/I(25) - 1 of -0.16%. This centres the box of the typical curve over -40 to
85 C instead of zeroing the 25 to 85 C slope. A tap step moves the TC by about 16 ppm/C and the current by
about 1.6%. The R1 code's worst step, code 30 to 31, is 3.0%.

MB's drain is vp, which moves with vdd, and the kit's nfet lowers its threshold by about 4 mV per volt of drain
voltage even at long channel lengths. 8 Mohm from vdd to sb cancels this, which took the line sensitivity from
2.6 to 3.7 %/V down to the figures above. The R1 segments and their switches sit at the vss end of R1, where
the charge that their gates couple from the trim pins lands on a low impedance. The ripple bench drives every
high trim pin from the rippling supply with each corner's trimmed codes.

Figures that meet their limits but not the plan's budgets: the ripple at slow_cold (7.4 %/V against a budget
of 5), the R1 step (3.0% against 2.7%) and the bleed from x (5.6% against 5%). At tap code 31 with R1 code 0
the operating x lies below the start-up detector's trip, so the injector would stay on. The trims use tap
codes 15 to 19.

The failures met on the way are in `doc/failures.rst`, and the review of the plan is in
`doc/design_review.rst`.
