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

The whole circuit is transistor level and drawn, and meets every row on its extracted layout at the three
locked corners. A numpy and scipy model, fitted at each corner to block simulations, decides the trim that the
transistor benches apply, and a lockable trim register holds the codes. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst). Each block's shortest bench and the trim were also run at fourteen
crossings of the specification's ranges (`doc/crossings.rst`).

## Block diagram

```
 vdd ──────┬──────────────────────────────────────────┬────────────────────┐
           │ krestel_mirror                           │                    │
           │  MP_B+MPC_B ── vp ── MP_A+MPC_A           │  MO0..3 + MC0..3   ├──► iout0..iout3
           │     │          │  MIM vp-vdd  │ x        │  (two units each,  │    LNA, mixer,
           │     │          │              │          │   cascoded)        │    VCO, LO buffer
 vdd_su ─┐ │     │                         │          └────────────────────┘
  krestel_startup: pmos copy on vp, current detector, weak pull-up, nand with run, pmos injector into x,
 vss_su ─┘         vp and vc sinks stopped on current, release timers ─► hold
           │     │ vp                      │ x ── MIM x-vss
           │ krestel_core: MB (4 units) ◄─ divider b (x, tap)   divider a (x, tap) ─► MA
           │     │ sb                      │            MIM x-gb         MIM x-ga
           │ krestel_trim: R1 base + 5-bit segments at the vss end, vdd-to-sb feed-forward,
           │               TC string x..vss with a 32-way nmos tap tree
 vss ──────┴─────┴─────────────────────────┴─────────────────────────────────────
           tc4..tc0, r14..r10 (static CMOS levels)
           krestel_enable: ena, en0..en3, hold ─► run, stby (vp pull-up, x pull-down, start-up gate,
                           feed-forward switch), off0..off3 (steering nfets at the outputs' unit drains)
```

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vdd_su | supply | start-up supply, tied to vdd in the chip; every start-up current flows through it |
| vss_su | supply | start-up return, tied to vss in the chip; the start-up's vp and vc sinks return through it |
| iout0..iout3 | out | 10 uA sourced each, into the LNA, mixer, VCO and LO-buffer bias nodes |
| tc4..tc0 | in | TC tap code, a higher code gives a higher TC |
| r14..r10 | in | R1 code, a higher code gives more current |
| ena | in | high: the reference runs; low: standby, every branch off |
| en0..en3 | in | high: output i sources its current; low: output i sources nothing while the others run; ignored while ena is low |

| block | file |
|---|---|
| start-up | cells/krestel_startup.spice |
| core | cells/krestel_core.spice |
| trim network | cells/krestel_trim.spice, typed out by cells/gen_trim.py |
| mirror | cells/krestel_mirror.spice |
| enable | cells/krestel_enable.spice |
| top | cells/krestel_bias.spice |
| trim register | rtl/krestel_trim_reg.sv |

## Results

Every figure below comes from the flat extraction of the drawn top cell (transistors, junction areas and
extracted wiring capacitance), run by `make signoff` at the commit that last changed this table, except where
the source column names the model, the trim register's RTL simulation or its routed layout. The table is
printed by `doc/results.py` from that run's `build/signoff/krestel_bias/spec/values.csv`. A row over mismatch
samples shows its worst sample. The rows from startup_final_match down are the project's own. In that run
`signoff/krestel_layout.toml` ends SIGNOFF PASS and `signoff/krestel_bias.toml` ends SIGNOFF OPEN: every row
is met but enable_neighbour_peak, which misses its own 1.5% at slow_cold and stands in
`signoff/pending` after three recorded attempts, and six of the seven planted faults are caught; the seventh,
fault_early_release, stands in the same list (Transitions, below).

| row | limit | unit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|---|
| function_tt | ≤ 6 | % | 2.652 |  |  | extracted |
| function_corners | ≤ 30 | % | 2.652 | 19.55 | 18.88 | extracted |
| trimmed_accuracy | ≤ 6 | % | 0.711 | 1.125 | 1.407 | extracted |
| tc_trimmed | ≤ 250 | ppm/C | 19.39 | 36.25 | 36.29 | extracted |
| line_sensitivity | ≤ 2 | %/V | 0.4308 | 0.3977 | 0.511 | extracted |
| supply_ripple_1mhz | ≤ 10 | %/V | 3.642 | 7.022 | 2.829 | extracted |
| startup_10us | ≤ 20 | us | 6.093 | 4.68 | 8.713 | extracted |
| startup_1ms | ≤ 20 | us | 0 | 0 | 0 | extracted |
| startup_branch_current | ≤ 1 | uA | 0.151 | 0.1358 | 0.1762 | extracted |
| output_mismatch | ≤ 0.7 | % | 0.3673 |  |  | extracted |
| quiescent_tt | ≤ 80 | uA | 20.79 |  |  | extracted |
| model_agreement | ≤ 1 | % | 0.0754 | 0.2565 | 0.09991 | model against extracted |
| core_loop_gain | ≤ 0.9 |  | 0.3504 | 0.3286 | 0.3658 | extracted |
| tc_trimmed_stretch (stretch) | ≤ 100 | ppm/C | 19.39 | 36.25 | 36.29 | extracted |
| output_noise_stretch (stretch) | ≤ 10 | pA/rtHz | 6.936 | 6.966 | 6.223 | extracted |
| logic_bench | ≤ 0 |  | 0 |  |  | RTL, Icarus |
| logic_reset | ≤ 0 |  | 0 |  |  | RTL, Icarus |
| flow_routed | ≤ 0 |  | 0 |  |  | routed, OpenROAD |
| flow_setup_slack | ≥ 0 | ns | 77.81 |  |  | routed, OpenROAD |
| flow_hold_slack | ≥ 0 | ns | 0.2217 |  |  | routed, OpenROAD |
| startup_final_match | ≤ 1 | % | 3.853e-06 | 3.011e-07 | 1.602e-05 | extracted |
| startup_trip_above_sustain | ≥ 50 | % | 441.5 | 70.34 | 1325 | extracted |
| startup_trip_below_operating | ≥ 50 | % | 81.01 | 92.81 | 60.25 | extracted |
| startup_trip_mismatch | ≥ 50 | % |  |  | 56.38 | extracted |
| startup_overshoot | ≤ 10 | % | 0.09099 | 0.1586 | 0.1379 | extracted |
| codes_branch | ≤ 1 | uA | 0.2119 | 0.2043 | 0.2295 | extracted |
| codes_output_floor | ≥ 3 | uA | 5.564 | 6.715 | 4.734 | extracted |
| compliance_low | ≤ 0.3 | V | 0 | 0 | 0 | extracted |
| compliance_headroom | ≤ 0.35 | V | 0.2025 | 0.1823 | 0.2228 | extracted |
| trim_in_range | ≤ 0 |  | 0 | 0 | 0 | extracted |
| trim_codes_typed | ≤ 0 |  | 0 | 0 | 0 | extracted |
| model_slope_agreement | ≤ 0.15 | % | 0.01538 | 0.00244 | 0.02023 | model against extracted |
| trimmed_yield (stretch) | ≥ 99 | % | 100 | 100 | 100 | model |
| trimmed_accuracy_mismatch | ≤ 6 | % | 1.54 |  |  | extracted |
| tc_trimmed_mismatch | ≤ 250 | ppm/C | 29.98 |  |  | extracted |
| standby_supply | ≤ 100 | nA | 1.03 | 0.8341 | 1.482 | extracted |
| standby_output | ≤ 1 | nA | 0.06225 | 0.05061 | 0.07289 | extracted |
| wake_time | ≤ 20 | us | 8.004 | 7.503 | 9.814 | extracted |
| wake_branch | ≤ 1 | uA | 0.1541 | 0.1226 | 0.1942 | extracted |
| ena_pulse_recovery | ≤ 20 | us | 8.545 | 7.201 | 11.88 | extracted |
| dip_restart | ≤ 20 | us | 10.43 | 4.393 | 14.94 | extracted |
| wake_overshoot | ≤ 10 | % | 0.002218 | 0.0004643 | 0.08028 | extracted |
| pulse_overshoot | ≤ 10 | % | 0.6705 | 0.5835 | 0.4962 | extracted |
| dip_overshoot | ≤ 10 | % | 1.305 | 0.7217 | 1.349 | extracted |
| enable_off | ≤ 1 | nA | 0.2743 | 0.2239 | 0.3194 | extracted |
| enable_neighbour_peak | ≤ 1.5 | % | 1.5 | 1.847 | 1.365 | extracted |
| enable_neighbour_settle | ≤ 5 | us | 3.41 | 2.695 | 4.245 | extracted |
| enable_neighbour_steady | ≤ 0.1 | % | 0.004261 | 0.002485 | 0.002837 | extracted |
| enable_on_time | ≤ 5 | us | 0.9237 | 0.7858 | 1.351 | extracted |
| verilog_model | ≤ 0 |  | 0 |  |  | Verilog model, Icarus |
| verilog_table | ≤ 0 |  | 0 |  |  | model |
| symbol_ports | ≤ 0 |  | 0 |  |  | xschem netlist |

The model's trim at each corner gives these codes, which `bench/codes.csv` holds for every bench that applies
trimmed codes. The trim bench applies them to the extracted top from -40 to 85 C at the corner's supply. The
ten mismatch samples at tt are each trimmed on their own transistors, as a production tester would.

| corner | tc code | r1 code | worst output error, -40 to 85 C | box TC | model against transistors |
|---|---|---|---|---|---|
| tt | 18 | 19 | 0.71% | 19 ppm/C | 0.08% |
| slow_cold | 16 | 7 | 1.13% | 36 ppm/C | 0.26% |
| fast_hot | 19 | 26 | 1.41% | 36 ppm/C | 0.10% |

![trimmed outputs](doc/trimmed_current.png)

![start-up](doc/startup.png)

Both plots are drawn by `doc/plots.py` from the same run's tables (extracted top); the datasheet has the others.

## Power modes

ena low puts the reference in standby, and en_i low switches output i off while the others run. The gating is
one static CMOS block, `krestel_enable`. In standby a pfet pulls vp to vdd and an nfet pulls x to vss, which stop
every mirror unit, the core, both dividers and the TC string; a nand of det and run gates the start-up's
injector, a pfet opens the 8 Mohm feed-forward at vdd, and det is set high so that the injector acts the moment
ena rises. An output is switched off by a 2/0.5 nfet that steers its unit's current to vss at the unit's drain,
so that the cascode turns off. No switch sits on vp, vc, R1, MB, a divider or an output. The steering gate is
driven through 230 kohm and 2 pF, and 16 pF of MIM hold vc to vdd, because the cascode's channel charge would
otherwise move the other outputs by several percent. Switching an output off saves no supply current.

| ena | en_i | state | supply current (vdd and vdd_su) | outputs |
|---|---|---|---|---|
| 1 | 1 | running | 60.1 to 61.1 uA | 10 uA each after trim |
| 1 | 0 | output i off | 60.7 to 61.6 uA | output i at most 0.32 nA, the others within 0.0043% |
| 0 | any | standby | 0.83 to 1.48 nA | each at most 0.07 nA |

The rows standby_supply to enable_on_time in the results table hold the modes at the three corners on the
extracted top, and the table above is from the same run. The wake takes 7.5 to 9.8 us from ena rising, a pulse
on ena of 20 ns to 20 us ends in a running reference within 11.9 us, and a dip to 0.8 V or to 0 V for 20 us
restarts within 14.9 us of the supply's return through 1.62 V. The planted fault `fault_standby_leak`
(`tests/faults/standby_leak.patch`) leaves a met2 strap across the feed-forward switch, in the drawn trim
network and its netlist alike, and standby_supply catches it at 204 to 253 nA. enable_neighbour_peak is not met
against its 1.5%: the other outputs move by up to 1.85% at slow_cold while one is switched, inside the 2% that
the output switch must keep at colder cases, and the row stands in `signoff/pending` after three recorded
attempts (`doc/failures.rst`).

![standby, wake and one output switched](doc/modes.png)

## Transitions

A power-up, a wake, the end of an ena pulse and the return from a dip all restart the core, and each runs
through the same four phases. In the kick the injector drives x from vdd_su through two 2/1 switches and
about 140 kohm, and two bounded sinks pull vp and vc towards vss_su, until a 16/3.2 copy on vp sees about half
the running current and stops all three. At the trip the detector turns the injector's enable off, and the loop
takes x, vp and the gates the rest of the way. Through the hold the steering switches keep every unit's drain
at vss, until a timer runs out about 2 us after the trip, or a second one 8 us after the kick if the detector
never trips. At the release the outputs rise once, through the steering gates' 230 kohm and 2 pF edge.

In the wake after running at tt (`make transition`, extracted top) the kick ends at 1.3 us, the trip comes at
3.6 us, the outputs are released at 6.0 us and stay within 1% of their running current from 7.9 us. Each
gate's step ratio matches its DC transfer from x (14 pF from x to gb, 1.15 pF to ga), and the dividers'
0.25 Mohm units let what is left decay within the hold, so no slow tail follows the release. The overshoot rows
of the results table hold the largest output over its final current after each start-up, wake, pulse and dip at
the three corners: 0.16% at most after a start-up, 0.08% after a wake, 0.67% after a pulse and 1.35% after a
dip, against 10%.

![one wake's inner nodes](doc/transition.png)

![supply dips](doc/dip.png)

The planted fault `fault_early_release` (`tests/faults/early_release.patch`) lets the outputs go at the trip
instead of after the hold. The sinks have brought vp and vc to their running levels by then, so the wake
overshoots by 0.75% at most (fast_hot) and wake_overshoot does not catch it; the fault stands in `signoff/pending`
(`doc/failures.rst`).

## Set-up

`signoff` is a required tool. It must be on the PATH with ngspice, Magic, Netgen, KLayout, Icarus Verilog,
xschem, Yosys and OpenROAD, with the SKY130 kit under `$PDK_ROOT` and OpenROAD-flow-scripts under
`$FLOW_HOME`; `.ci/run` installs xschem from Debian's packages if it is missing. Only a run whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

```
make test       # installs numpy, scipy, pytest, matplotlib and klayout, then runs the tests
make signoff    # draws the layout, runs signoff on krestel_bias.toml and krestel_layout.toml, prints the pending list
```

`bash .ci/run` runs both; a whole CI run from a fresh clone took 1186 s on 8 cores. `make func CORNER=slow_cold`
runs one bench at one corner (the power modes' benches are standby, pulse, dip and enable, the detector's trip
is trip, and `make transition` records one wake's inner nodes and phases, outside CI). `make mismatch` runs the
30-sample mismatch bench, `make logic` and `make flow` run the trim register's two benches, `make verilog_model`
and `make symbol` run the views' checks, and `make crossings` runs `signoff/krestel_crossings.toml` (outside
CI). `make codes` runs the model bench at every corner and crossing and writes the code table `bench/codes.csv`
from the model's trims, then `bench/codes.sp` and the crossings' corners from it, and `make table` writes the
Verilog model's table from the model bench at tt. After `make signoff`, `make datasheet` writes the datasheet's
tables and plots from that run, with the transition bench's wake at tt, and redraws the layout plot.

## Trim register

`rtl/krestel_trim_reg.sv` holds the two codes. It resets to 16/16 unlocked, a write loads tc from wdata[9:5] and
r1 from wdata[4:0], and once locked it ignores writes until the next reset. The `logic` bench
(`bench/logic_bench.py`) runs a self-checking testbench against a reference model of its own
(`tb/krestel_trim_reg_tb.sv`, directed sequences and 5000 seeded random cycles) and a reset test that starts with
every input unknown (`tb/krestel_trim_reg_reset_tb.sv`). The `flow` bench (`flow/run_flow.py`) takes the register
through the stock OpenROAD-flow-scripts flow on sky130hd at 10 MHz, repairing the ss_100C_1v60 and ff_n40C_1v95
Liberty corners, and then times the routed design with its SPEF one corner at a time with a 5% derate
(`flow/timing.tcl`). Its figures are in the results table above and in the datasheet. The planted fault
`fault_logic` (`tests/faults/logic_lock.patch`) drops the lock term from the write enable.

## The model

`model/krestel.py` writes the core's loop with the x-node bleed, both divider ratios, the tap and R1 against
their codes, the feed-forward and the mirror ratios. The design's constants are typed in it; only process
quantities are fitted at each corner (`model/fit.py`) from unit, switch and mirror simulations that the trim and
model benches run through the corner's models and the extracted netlist (`bench/blocks.py`). `model/trim.py` is
the trim procedure, and `model/spread.py` draws 10,000 samples of the kit's mismatch, trims each and reports the
trimmed yield (the `model` bench). The planted fault `fault_model_figure` (`tests/faults/divider_b_tap.patch`)
moves divider b's tap two units in schematic and layout, which model_agreement catches. The datasheet compares
the model with the transistors at each corner.

## Layout

Each block is drawn by its own klayout.db script beside its netlist's name (`layout/krestel_core.py` and so on),
from the device helpers in `layout/devices.py`, and `layout/krestel_bias.py` places and wires them in the top
cell and writes its LEF. The mirror is common-centroid, the core's transistors form one common-centroid row, the
two gate dividers are interdigitated in one array of identical strips, and R1's base and segments are
interleaved, each with dummies. The blocks stand in one row under a channel of met2 tracks, and every capacitor
is a cap_mim_m3_2 stacked over its block's devices: the gate capacitors with x facing the divider array, the
dampers over the feed-forward string, the vp and vc capacitors over the mirror on a vdd sheet, and the enable
block's and start-up's capacitors over their own strips. `doc/layout.rst` describes the floorplan, the stacking
rule, the pins and each cell's own row in `signoff/krestel_layout.toml`.

| cell | size (um) | area (um²) |
|---|---|---|
| krestel_trim | 89.8 x 260.1 | 23,364 |
| krestel_core | 69.7 x 260.1 | 18,136 |
| krestel_startup | 41.7 x 265.7 | 11,082 |
| krestel_enable | 21.4 x 265.9 | 5,692 |
| krestel_mirror | 87.0 x 256.4 | 22,302 |
| krestel_bias (top) | 325.6 x 292.9 | 95,389 |

Areas are CELL.area_um2 from `signoff run signoff/krestel_layout.toml`, whose goal bounds the top at
100,000 um² (0.10 mm²). The top was 606.2 x 537.1 um (0.326 mm²) before the capacitors were stacked.

![layout of the top cell](doc/layout.png)

## Views

| view | file | made by | checked by |
|---|---|---|---|
| GDS | build/gds/krestel_bias.gds | `make layout` (layout/krestel_bias.py and one script per block) | drc and lvs in signoff/krestel_layout.toml |
| LEF abstract | build/lef/krestel_bias.lef | `make layout` (layout/lef.py) | signoff's lef check (lef key in signoff/krestel_layout.toml) |
| Verilog model | views/krestel_bias.sv, views/krestel_bias_table.svh | the table by `make table` (views/gen_table.py) from the numpy model fitted at tt | verilog_model (Icarus, tb/krestel_bias_model_tb.sv), verilog_table, fault_verilog_wake |
| xschem symbol | views/krestel_bias.sym | pins in the order of cells/krestel_bias.spice | symbol_ports (xschem in batch mode on bench/symbol_ports.sch) |

The GDS and the LEF are build products and are not committed. The LEF is a CLASS BLOCK of the top cell's size
with every pin as a met3 rectangle on the top edge and obstructions over all other metal of li1 to met5.

The Verilog model has every pin of the subcircuit in its order: the supplies as real voltages, the outputs as
real currents in amperes and the codes and enables as logic. Each output carries the numpy model's current for
the pin codes at 25 C and 1.8 V (one table of the 1,024 code pairs) and is zero while ena or its en_i is low,
while either supply is below 1.62 V, or while a code bit is unknown. After ena rises or the supply crosses
1.62 V the outputs stay at zero for 20 us, and an output stays at zero for 5 us after its en_i rises. These are
the rows' limits (startup_10us, wake_time, dip_restart, ena_pulse_recovery and enable_on_time), never their
aims, so that a chip simulation cannot use the bias before the transistors guarantee it. A code change takes the
new code's current at once; on the transistors every code pair runs at 4.6 uA or more (codes_output_floor).

The model bench at tt writes the table from the model fitted in the same run, and verilog_table counts the code
pairs where the committed table differs from it by more than 0.01%. The verilog_model bench probes every mode
change 50 ns inside and 50 ns past its window and reads the outputs at codes 0, 16 and 31 in both fields
against the committed table. The planted fault `fault_verilog_wake` (`tests/faults/verilog_wake.patch`) shortens
the wake window to 10 us, which verilog_model catches. The symbol's pins follow cells/krestel_bias.spice, and
symbol_ports compares the instance line that xschem writes with the subcircuit's ports.

## Sizing R1 by hand

R1 follows from the loop with the divider ratios, the threshold term, the body effect of MB and the bleed from
x (model/hand_r1.py):

    I_B·R1 = (1 + δ)(VT + Vov_A) - VT - ΔVT_body - Vov_B,   1 + δ = g_B / g_A
    g_A = a_A + (1 - a_A)·t,   g_B = a_B + (1 - a_B)·t,   I_A = I_B - x/R_net

a_A = 21/32 and a_B = 30/32 are the divider ratios, t is the tap ratio (0.420 at code 16 with the dividers
loading the tap), VT = 0.501 V and β = 391 uA/V² come from a square-law fit of the nmos unit at 1.25 and
4.75 uA (tt, 25 C), and ΔVT_body = 43 mV at 0.185 V of source voltage. The feed-forward adds
(vdd - sb)/8 Mohm to R1's current. With δ = 0 and I_A = I_B this is the specification's
I = 2/(R1²β)(1 - 1/√K)².

At tt, 25 C and 1.8 V, codes 16/16 (ngspice operating point on the schematic, with the current-sensing
start-up):

| quantity | hand (model/hand_r1.py) | ngspice |
|---|---|---|
| R1 for I_B = 5 uA | 31.9 kohm | |
| R1 at code 16, sb over R1's current | | 32.8 kohm |
| I_B at that R1 | 4.77 uA | 4.87 uA |
| x | 0.815 V | 0.815 V |
| sb | 0.163 V | 0.166 V |
| tap ratio | 0.420 | 0.425 |
| bleed from x | 0.29 uA | |

The hand equation gives 2.0% less current than ngspice at code 16. The bleed is 5.8% of MP_A's current, over
the 5% of the budget since the divider units were halved for the transitions (doc/design_review.rst).

## Design notes

The trim aims at a chord slope I(85)/I(25) - 1 of -0.16%. This centres the box of the typical curve over -40 to
85 C instead of zeroing the 25 to 85 C slope. A tap step moves the TC by about 16 ppm/C and the current by
about 1.6%. The R1 code's worst step, code 30 to 31, is 3.0%.

MB's drain is vp, which moves with vdd, and the kit's nfet lowers its threshold by about 4 mV per volt of drain
voltage even at long channel lengths. 8 Mohm from vdd to sb cancels this, which took the line sensitivity from
2.6 to 3.7 %/V down to the figures above. The R1 segments and their switches sit at the vss end of R1, where
the charge that their gates couple from the trim pins lands on a low impedance. The ripple bench drives every
high trim pin from the rippling supply with each corner's trimmed codes.

The start-up senses the mirror's current. Three 2/6.4 pfets in series on vp copy about 1/70 of a mirror unit's
current into a 1:3 mirror of 1/5 nmos fingers, which pulls the detector node against twelve 0.5/15 pull-up
units in series; a nand of det and run then turns off two 2/1 pmos switches that feed x from vdd_su through
about 140 kohm. A 16/3.2 copy on vp stops the injector and the vp and vc sinks once the mirror carries about half
its running current, and two timers hold the outputs off until about 2 us after the trip, or 8 us after the
kick, whichever comes first (datasheet, Transitions). The trip's margins are rows of their own
(startup_trip_above_sustain, startup_trip_below_operating and, over ten mismatch samples at fast_hot,
startup_trip_mismatch), and its off-condition depends on no code. The `codes` bench starts the reference at
codes 0/0, 0/31, 31/0, 31/31 and 16/16 and steps the pins between them while running. The trim register resets
to 16/16, so every power-up starts at centred codes, which settle in 4.6 to 8.7 us at every corner and crossing.
With the tap code held at 0 or 31 through a power-up, which neither the reset nor any trim gives, the outputs
settle in 4.1 to 12.9 us after a 10 us ramp.

Every deck instances the reference through one fixture, `bench/dut.sp`: the supply through 1 ohm, vdd_su and
vss_su through their own ammeters, the trim pins through 2 kohm with 1 ns edges from levels that follow vdd, and each output into
its radio bias-node model (`bench/loads.sp`) behind a sense source. The trimmed codes of every corner, crossings
included, are in one table, `bench/codes.csv`, written from the model's trims. Decks take them as the corner's
params, and the trim bench compares the model's trim with the entry of its corner (trim_codes_typed).

Figures that meet their limits but not the plan's budgets are the ripple at slow_cold, the R1 step and the R1
switches' series resistance. `doc/design_review.rst` gives each with the reason it stays.

The failures met on the way are in `doc/failures.rst`, the review of the plan is in `doc/design_review.rst`,
and the crossings are in `doc/crossings.rst`.
