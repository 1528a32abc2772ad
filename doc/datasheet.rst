KRESTEL-BIAS datasheet
======================

KRESTEL-BIAS is a trimmed, temperature-compensated bias current reference on SKY130. It sources four 10 uA
currents into the LNA, mixer, VCO and LO-buffer bias nodes of a 2.4 GHz transceiver, and after trim holds each
within ±6% from -40 to 85 C and 1.62 to 1.98 V. The reference is a beta-multiplier whose two nmos gates are
driven through resistive dividers from a tap on its own string. The tap trims the temperature coefficient, a
5-bit R1 code trims the magnitude, and a lockable trim register holds both codes.

Every figure on this page names its source. "Extracted" figures come from the flat extraction of the drawn top
cell (transistors with junction areas and wiring capacitance) in the run of ``make signoff``; "model" figures
come from the numpy and scipy model fitted at the same corner in the same run; the trim register's figures
come from Icarus and from the stock OpenROAD flow in that run. The tables between the ``begin`` and ``end``
markers of this file are written by ``doc/datasheet.py`` from that run, and the plots by ``doc/plots.py``.
The corners are tt (tt, 1.8 V, 25 C), slow_cold (ss, 1.62 V, -40 C, low R) and fast_hot (ff, 1.98 V, 85 C,
high R).

Block diagram
-------------

::

    vdd ──────┬──────────────────────────────────────────┬────────────────────┐
              │ krestel_mirror                           │                    │
              │  MP_B+MPC_B ── vp ── MP_A+MPC_A           │  MO0..3 + MC0..3   ├──► iout0..iout3
              │     │          │  MIM vp-vdd  │ x        │  (two units each,  │    LNA, mixer,
              │     │          │              │          │   cascoded)        │    VCO, LO buffer
    vdd_su ─┐ │     │                         │          └────────────────────┘
     krestel_startup: pmos copy on vp, current detector, weak pull-up, nand with run, pmos injector into x,
     vss_su ─┘        vp and vc sinks stopped on current, release timers ─► hold
              │     │ vp                      │ x ── MIM x-vss
              │ krestel_core: MB (4 units) ◄─ divider b (x, tap)   divider a (x, tap) ─► MA
              │     │ sb                      │            MIM x-gb         MIM x-ga
              │ krestel_trim: R1 base + 5-bit segments, vdd-to-sb feed-forward,
              │               TC string x..vss with a 32-way nmos tap tree
    vss ──────┴─────┴─────────────────────────┴─────────────────────────────────────
              tc4..tc0, r14..r10 ◄── krestel_trim_reg (clk, rst_n, we, lock, wdata[9:0])
              krestel_enable: ena, en0..en3, hold ─► run, stby (vp pull-up, x pull-down, start-up gate,
                              feed-forward switch), off0..off3 (steering nfets at the outputs' unit drains)

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 30 44

   * - Pin
     - Direction
     - Voltage
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - supply and ground
   * - vdd_su
     - supply
     - tied to vdd
     - start-up branch supply, kept apart so that its current can be measured; every start-up current
       flows through it
   * - vss_su
     - supply
     - tied to vss
     - return of the start-up's vp and vc sinks, kept apart so that a sink's current shows in the start-up
       branch figures with vdd_su's
   * - iout0..iout3
     - out
     - compliance 0.3 V to vdd - 0.35 V
     - 10 uA sourced into the LNA, mixer, VCO and LO-buffer bias nodes; the rows compliance_low and
       compliance_headroom hold this range at every corner, and the measured range (electrical table) is
       0 V to vdd less 0.18 to 0.22 V
   * - tc4..tc0
     - in
     - static CMOS levels, 0 or vdd
     - TC tap code, 16 centred, a higher code gives a higher TC
   * - r14..r10
     - in
     - static CMOS levels, 0 or vdd
     - R1 code, 16 centred, a higher code gives more current
   * - ena
     - in
     - static CMOS levels, 0 or vdd
     - high: the reference runs; low: standby, every branch off and every output at zero
   * - en0..en3
     - in
     - static CMOS levels, 0 or vdd
     - high: output i sources its current; low: output i sources nothing while the others run; ignored while
       ena is low

In the chip the trim pins are driven by the trim register below, and ena and en0..en3 by the transceiver's
power controller. Every bench drives them from levels that follow vdd through 2 kohm with 1 ns edges.

From floating gates to resistive dividers
-----------------------------------------

The source design (Raj and Suresh Babu, *Programmable Temperature Insensitive Voltage and Current Reference
using Floating Gate MOSFETs*, section IV) builds the beta-multiplier from two-input floating-gate transistors,
whose gate sits at C1/Ctotal of one input plus the rest of the other. SKY130 has no floating-gate device, and
a floating node has no DC solution in a simulator or a defined charge on silicon, so each two-input gate here is
a res_high_po divider between x and the tap. The divider ratio (21/32 for MA, 30/32 for MB) plays the part of
C1/Ctotal. A MIM from x to each gate keeps the ratio above the divider's pole. The second input is a tap on the
reference's own string from x to vss, never the raw supply, so that the tap voltage tracks the loop and not
the supply. The loop then gives

::

    I_B·R1 = Vov_A·(1 + δ) - Vov_B + δ·(VT - Vt) - ΔVT_body(MB),   δ = (a_B - a_A) / a_A

with I_A = I_B - x/R_net for the current that the dividers and the string take from x. The tap sets how much of
the threshold voltage enters the loop, which trims the temperature coefficient (about 16 ppm/C and 1.6% of
current a step); R1 then trims the magnitude (a quarter unit a code, 18.25 to 10.5 units).

Start-up
--------

The start-up senses the mirror's current: a small pmos copy on vp pulls a detector node against a weak pull-up,
and below its trip a nand with run turns on a current-limited pmos injector from vdd_su into x. The trip lies above
the current at which the core holds itself up and below the operating current at every code pair, so the
injector is fully off while the reference runs whatever the codes. The trim register resets to codes 16/16, and
its rst_n is to be held low by the chip's power-on reset until vdd is up, so every power-up starts at centred
codes; the start-up rows are measured there, on 10 us and 1 ms ramps. A power-up, a wake and the restart after a
dip or an ena pulse all pass through the same phases (Transitions below), and no output sources current until
the core runs.

With the tap code forced to 0 or 31 through a power-up, codes that neither the reset nor any corner's trim
gives (the trims use tap codes 15 to 20), the outputs settle in 4.1 to 12.9 us after a 10 us ramp, against 4.6
to 8.7 us at centred codes (codes and startup benches on the extracted top, three corners and fourteen
crossings).

.. image:: startup.png

Trim
----

The trim is decided on the model and written once after power-up:

1. Measure iout0 at 25 and 85 C, 1.8 V, with R1 at code 16, and choose the tap code whose chord slope
   I(85)/I(25) - 1 is nearest -0.16%. This centres the box of the current over -40 to 85 C instead of zeroing
   the 25 to 85 C slope.
2. With that tap, choose the R1 code whose current at 25 C and 1.8 V is nearest 10 uA.
3. Write both codes to the trim register and lock it.

At each corner the model, fitted to that corner's block simulations, runs this procedure
(``model/trim.py``) and the transistor benches apply its codes. ``bench/codes.csv`` holds them for the three
corners and the fourteen crossings, written by ``bench/gen_codes.py model``; the row trim_codes_typed fails if
the table and the model's trim differ.

Power modes
-----------

ena low puts the reference in standby. A pfet pulls vp to vdd, which turns off every mirror unit, the start-up's
copies and the cascode-bias sink, and an nfet pulls x to vss, which turns off MA, MB, both dividers and the TC
string. The injector is gated by run inside the start-up, where a nand of det and run drives its gate,
and a pfet opens the 8 Mohm feed-forward at vdd. Standby also sets det high, so that the start-up acts the
moment ena rises. A wake is therefore a start-up with the supply already up, timed from the ena edge.

en_i low switches output i off while the others run. A 2/0.5 nfet from the unit's drain no_i to vss takes MO_i's
current and turns the cascode MC_i off, so that the output sources nothing. No switch sits on vp, vc, R1, MB, a
divider or an output, and MO_i stays saturated. The steered current still flows from vdd, so switching an output
off saves no supply current. Each steering gate is driven from its nand through 230 kohm and 2 pF, and four
4 pF MIMs hold vc to vdd, because the cascode's channel charge would otherwise reach vc within nanoseconds and
move the other outputs by several percent. Every output is steered away in standby.

.. begin states (written by doc/datasheet.py, do not edit)

.. list-table::
   :header-rows: 1

   * - ena
     - en_i
     - State
     - Supply current (vdd and vdd_su)
     - Outputs
   * - 1
     - 1
     - running
     - 60.1 to 61.1 uA
     - 10 uA each after trim
   * - 1
     - 0
     - output i off
     - 60.7 to 61.6 uA
     - output i at most 0.319 nA, the others within 0.00426% of their current
   * - 0
     - any
     - standby
     - 0.834 to 1.48 nA
     - each at most 0.0729 nA

.. end states

Figures are from the run of ``make signoff`` on the extracted top (enable, standby, pulse, dip and startup benches),
min to max over the three corners.

.. begin modes (written by doc/datasheet.py, do not edit)

.. list-table::
   :header-rows: 1
   :widths: 22 30 7 7 7 8 12

   * - Parameter
     - Conditions
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Source
   * - Standby supply current
     - ena low, vdd and vdd_su together
     - 0.834
     - 1.03
     - 1.48
     - nA
     - extracted
   * - Output current in standby
     - ena low, largest output
     - 0.0506
     - 0.0622
     - 0.0729
     - nA
     - extracted
   * - Wake time
     - ena rising, to 1% of the running current
     - 7.5
     - 8
     - 9.81
     - us
     - extracted
   * - Wake overshoot
     - largest output over its final current
     - 0.000464
     - 0.00222
     - 0.0803
     - %
     - extracted
   * - Start-up branch current after a wake
     - pins vdd_su and vss_su
     - 0.123
     - 0.154
     - 0.194
     - uA
     - extracted
   * - Recovery from an ena pulse
     - 20 ns to 20 us low, to 1%
     - 7.2
     - 8.54
     - 11.9
     - us
     - extracted
   * - Overshoot after an ena pulse
     - the same pulses
     - 0.496
     - 0.67
     - 0.67
     - %
     - extracted
   * - Restart after a supply dip
     - to 0.8 V and to 0 V for 20 us, from 1.62 V to 1%
     - 4.39
     - 10.4
     - 14.9
     - us
     - extracted
   * - Overshoot after a supply dip
     - the same dips
     - 0.722
     - 1.3
     - 1.35
     - %
     - extracted
   * - Start-up overshoot
     - 10 us and 1 ms ramps, centred codes
     - 0.091
     - 0.091
     - 0.159
     - %
     - extracted
   * - Switched-off output
     - en_i low
     - 0.224
     - 0.274
     - 0.319
     - nA
     - extracted
   * - Output switch-on time
     - en_i rising, to 1%
     - 0.786
     - 0.924
     - 1.35
     - us
     - extracted
   * - Other outputs while switching, peak
     - en_i falling and rising
     - 1.36
     - 1.5
     - 1.85
     - %
     - extracted
   * - Other outputs, settling to 0.1%
     - after each edge of en_i
     - 2.69
     - 3.41
     - 4.25
     - us
     - extracted
   * - Other outputs, steady change
     - en_i low
     - 0.00248
     - 0.00426
     - 0.00426
     - %
     - extracted

.. end modes

.. image:: modes.png

The wake and every recovery are measured at each corner's trimmed codes. At the code extremes, which neither the
register's reset nor any trim gives, a wake takes longer (doc/crossings.rst).

Transitions
-----------

Every transition that starts the core (a power-up, a wake, the end of an ena pulse, the return from a dip)
runs through four phases, shown here for a wake after running at tt (``make transition``, extracted top):

.. begin transition (written by doc/datasheet.py, do not edit)

.. list-table::
   :header-rows: 1
   :widths: 14 60 26

   * - Phase
     - What happens
     - At tt
   * - kick
     - The injector drives x from vdd_su through about 140 kohm, and two bounded sinks pull vp and vc down towards vss_su. A 16/3.2 copy on vp stops both sinks and the injector once the mirror carries about half its running current, so the sinks never act on a running mirror.
     - ends 1.3 us after ena rises
   * - trip
     - The detector's copy of the mirror current passes its trip and the nand turns the injector's enable off. The loop takes x, vp and the gates the rest of the way to their running levels.
     - ends 3.57 us after ena rises
   * - hold
     - The steering switches hold every unit's drain at vss from the kick until a timer of about 2 us after the trip runs out, so that no charge from the kick reaches an output. A second timer of about 8 us from the kick releases the outputs whatever the detector does.
     - ends 5.98 us after ena rises
   * - release
     - The outputs rise once, through the steering gates' 230 kohm and 2 pF edge, to within 1% of their running current.
     - ends 7.91 us after ena rises, 0.00871% over its final current at most

.. end transition

.. image:: transition.png

Each gate's step ratio from x matches its DC transfer a + (1 - a)·t with the gate capacitance at the running
point (14 pF from x to gb, 1.15 pF to ga), and the dividers' 0.25 Mohm units let what remains decay within the
hold, so no slow tail follows the release. The overshoot rows (startup_overshoot, wake_overshoot,
pulse_overshoot and dip_overshoot) hold the largest output over its final current after each event at 10% at
the three corners.

.. image:: dip.png

Electrical characteristics
--------------------------

Min and max are over tt, slow_cold and fast_hot; a row over mismatch samples shows its worst sample. A start-up
time of 0 means that the outputs had settled before the supply crossed 1.62 V.

.. begin electrical (written by doc/datasheet.py, do not edit)

.. list-table::
   :header-rows: 1
   :widths: 22 30 7 7 7 8 12

   * - Parameter
     - Conditions
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Source
   * - Output error before trim
     - centred codes, corner temperature and supply
     - 2.65
     - 2.65
     - 19.6
     - %
     - extracted
   * - Output error after trim
     - -40 to 85 C, corner supply, every output
     - 0.711
     - 0.711
     - 1.41
     - %
     - extracted
   * - Temperature coefficient after trim
     - box, -40 to 85 C
     - 19.4
     - 19.4
     - 36.3
     - ppm/C
     - extracted
   * - Line sensitivity
     - 1.62 to 1.98 V
     - 0.398
     - 0.431
     - 0.511
     - %/V
     - extracted
   * - Supply ripple to output
     - 1 MHz, vdd and vdd_su together
     - 2.83
     - 3.64
     - 7.02
     - %/V
     - extracted
   * - Start-up time
     - 10 us ramp, after vdd crosses 1.62 V
     - 4.68
     - 6.09
     - 8.71
     - us
     - extracted
   * - Start-up time
     - 1 ms ramp, after vdd crosses 1.62 V
     - 0
     - 0
     - 0
     - us
     - extracted
   * - Start-up branch current
     - pins vdd_su and vss_su, settled
     - 0.136
     - 0.151
     - 0.176
     - uA
     - extracted
   * - Output mismatch (sigma)
     - iout0 against iout1, 30 samples, before trim
     - 0.367
     - 0.367
     - 0.367
     - %
     - extracted
   * - Quiescent current
     - supply less outputs
     - 20.8
     - 20.8
     - 20.8
     - uA
     - extracted
   * - Core loop gain, peak
     - 10 Hz to 1 GHz
     - 0.329
     - 0.35
     - 0.366
     - 
     - extracted
   * - Output noise density
     - 100 kHz, worst output
     - 6.22
     - 6.94
     - 6.97
     - pA/rtHz
     - extracted
   * - Output compliance, low end
     - iout0 within 1% of its value at 0.7 V
     - 0
     - 0
     - 0
     - V
     - extracted
   * - Output compliance, headroom below vdd
     - the same
     - 0.182
     - 0.203
     - 0.223
     - V
     - extracted
   * - Model against transistors
     - trimmed outputs, -40 to 85 C
     - 0.0754
     - 0.0754
     - 0.257
     - %
     - model, extracted
   * - Trimmed yield over mismatch
     - 10,000 samples, ±6% and 250 ppm/C
     - 100
     - 100
     - 100
     - %
     - model

.. end electrical

Supply ripple against frequency
-------------------------------

The ripple row holds 1 MHz. Over the rest of the band the worst output's ripple per volt on vdd and vdd_su
together is plotted below (psrr bench, AC from 1 kHz to 100 MHz at the trimmed codes, extracted top).
At slow_cold the ripple has a hump of 8.9 %/V near 250 kHz (4.5 %/V at tt, 3.8 %/V at fast_hot), inside
the 10 %/V that the 1 MHz row holds. The ripple passes 10 %/V above 4.6 MHz at slow_cold, 5.1 MHz at
tt and 5.5 MHz at fast_hot, and reaches 240 to 250 %/V at 100 MHz. Above a few MHz each output's cascode
MC_i sees its drain-to-n-well capacitance from vdd, so the output current follows the supply through it
whatever the mirror does. This is a property of a pmos current source, and the radio's bias nodes are to be
decoupled for it.

.. image:: ripple.png

Errors before and after trim
----------------------------

Before trim is codes 16/16; after trim is the model's codes of the corner. The transistor figures sweep -40 to
85 C at the corner's supply (trim bench, extracted top); the model's come from the model bench at the same
corner.

.. begin errors (written by doc/datasheet.py, do not edit)

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes tc / r1
     - Before trim, 25 C (%)
     - Before trim, -40 to 85 C (%)
     - Before trim, TC (ppm/C)
     - After trim (%)
     - After trim, TC (ppm/C)
     - Model before trim, 25 C (%)
     - Model after trim (%)
     - Model against transistors (%)
   * - tt
     - 18 / 19
     - 2.65
     - 2.99
     - 35.4
     - 0.711
     - 19.4
     - 2.6
     - 0.769
     - 0.0754
   * - slow_cold
     - 16 / 7
     - 20
     - 20.1
     - 33.5
     - 1.12
     - 36.2
     - 20.2
     - 0.981
     - 0.257
   * - fast_hot
     - 19 / 26
     - 18.4
     - 18.9
     - 72
     - 1.41
     - 36.3
     - 18.4
     - 1.33
     - 0.0999

.. end errors

.. image:: untrimmed_trimmed.png

.. image:: trimmed_current.png

The model
---------

``model/krestel.py`` writes the loop above with the x-node bleed, both divider ratios, the tap against the TC
code through the string and the tree's on-resistance, R1 against its code (units, switch on-resistance), the
feed-forward from vdd to sb, the mirror ratios, and VT(T), β(T) and R(T). The design's constants (unit counts,
K, the dividers' and the string's ratios, R1's segment units) are typed into it as the design intends them.
Only process quantities are fitted at each corner (``model/fit.py``), from block simulations that the trim and
model benches run through the corner's models and the configured netlist (``bench/blocks.py``): the nmos unit's
VT, β and slope factor at each of twelve temperatures with shared body, drain and mobility terms, the pmos unit,
the three resistor units against temperature, both switches, and the extracted mirror's ratios. A slip in a
netlist constant therefore shows as disagreement with the transistors; the planted fault fault_model_figure
(divider b's tap two units from where the design has it, in schematic and layout alike) is caught by
model_agreement at 22.6 to 24.6% over the three corners (the fault run of ``make signoff``).

.. image:: model_agreement.png

Trimmed yield over mismatch
---------------------------

The model draws 10,000 fixed-seed samples of MA and MB threshold mismatch, every divider, string and R1 unit's
body and head mismatch, and every mirror unit's threshold mismatch, from the kit's Pelgrom coefficients. Each
sample is trimmed by the same procedure on its own model, then swept from -40 to 85 C at the corner's supply.
The yield is the share with every output within ±6% at every temperature and a box TC of at most 250 ppm/C.

.. begin spread (written by doc/datasheet.py, do not edit)

.. list-table::
   :header-rows: 1

   * - Corner
     - Yield (%)
     - Error after trim, 99th percentile (%)
     - Error after trim, worst (%)
     - TC after trim, worst (ppm/C)
     - Sigma before trim, 25 C (%)
     - Pair sigma (%)
   * - tt
     - 100
     - 2.08
     - 2.78
     - 44.8
     - 0.825
     - 0.387
   * - slow_cold
     - 100
     - 2.08
     - 2.67
     - 86
     - 0.991
     - 0.364
   * - fast_hot
     - 100
     - 2.4
     - 2.98
     - 75.5
     - 0.71
     - 0.406

.. end spread

The transistor Monte Carlo runs compare as follows. The pair sigma of 30 extracted samples at tt (row
output_mismatch, electrical table) and the model's pair sigma at tt agree within about 20%, the model
slightly higher. The ten extracted samples trimmed on their own transistors (rows trimmed_accuracy_mismatch and
tc_trimmed_mismatch) reach at most the error and TC in the electrical table, which lie inside the model's
spread; ten samples cannot test the model's tails.

Trim register
-------------

``rtl/krestel_trim_reg.sv`` holds the codes. It is written after power-up by the chip's configuration bus at up
to 10 MHz and then locked, so that no later write can move the trimmed current.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - bus clock, 10 MHz
   * - rst_n
     - in
     - asynchronous reset, active low; codes 16/16, unlocked
   * - we
     - in
     - write enable, sampled at the rising edge of clk
   * - lock
     - in
     - lock request, sampled at the rising edge of clk
   * - wdata[9:0]
     - in
     - tc in wdata[9:5], r1 in wdata[4:0]
   * - tc[4:0], r1[4:0]
     - out
     - to the tc4..tc0 and r14..r10 pins
   * - locked
     - out
     - high once the codes are locked

A write loads both codes. A lock request sets locked, and from then on every write is ignored until the next
reset. When we and lock are high at the same edge, the write lands and the lock holds from the next edge.

.. begin register (written by doc/datasheet.py, do not edit)

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Failed checks, self-checking testbench
     - 0
     - RTL, Icarus
   * - Unknown outputs after reset
     - 0
     - RTL, Icarus
   * - Violations after detailed routing
     - 0
     - routed, OpenROAD
   * - Worst setup slack, slow and fast, 5% derate (ns)
     - 77.81
     - routed, OpenROAD
   * - Worst hold slack, slow and fast, 5% derate (ns)
     - 0.2217
     - routed, OpenROAD

.. end register

Views
-----

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - View
     - File
     - Made and checked by
   * - GDS
     - build/gds/krestel_bias.gds
     - ``make layout``; DRC and LVS in signoff/krestel_layout.toml
   * - LEF abstract
     - build/lef/krestel_bias.lef
     - ``make layout``; signoff's lef check. CLASS BLOCK, the top's size, each pin a 0.5 x 1 um met3 rectangle
       at the top edge, obstructions over all other metal from li1 to met5
   * - Verilog model
     - views/krestel_bias.sv, views/krestel_bias_table.svh
     - table by ``make table`` from the numpy model fitted at tt; rows verilog_model and verilog_table,
       fault_verilog_wake
   * - xschem symbol
     - views/krestel_bias.sym
     - row symbol_ports, which netlists a schematic with the symbol in xschem's batch mode

The Verilog model takes the supplies as real voltages and gives each output as a real current in amperes: the
numpy model's current for the pin codes at 25 C and 1.8 V, or zero. An output is zero while ena or its en_i is
low, while vdd or vdd_su is below 1.62 V, while a code bit is unknown, for 20 us after ena rises or the supply
crosses 1.62 V, and for 5 us after its en_i rises. These windows are the rows' limits, not their aims, so that a
chip simulation cannot rely on the bias earlier than the transistors guarantee it. A code change takes the new
code's current at once.

Area
----

Areas from ``signoff run signoff/krestel_layout.toml`` in the same run, where every cell is DRC and LVS clean.
The blocks stand in one row of at most 266 um under a channel of met2 tracks, with every capacitor stacked over
its block's devices as a cap_mim_m3_2, and a goal bounds the top at 100,000 um² (0.10 mm²).

.. begin areas (written by doc/datasheet.py, do not edit)

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um²)
   * - krestel_core
     - 18,136
   * - krestel_trim
     - 23,364
   * - krestel_mirror
     - 22,302
   * - krestel_startup
     - 11,082
   * - krestel_enable
     - 5,692
   * - krestel_bias
     - 95,389

.. end areas

.. image:: layout.png
