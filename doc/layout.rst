Layout
======

One klayout.db script, ``layout/krestel_bias.py``, draws each block as its own cell and the top cell
krestel_bias that places and wires them, and ``make layout`` writes ``build/gds/CELL.gds``. No GDS is kept in
the repository. Devices are drawn from layers by a few helpers at the top of the script, because the kit's
KLayout PCell library does not load here. ``signoff/krestel_layout.toml`` holds every cell to zero DRC errors
(the kit's KLayout deck and Magic's full rules), an LVS match and one row of its own on that cell alone.
``signoff/krestel_bias.toml`` gives every cell its layout, so each locked row simulates the flat extraction of
the top, wires between blocks included, and the benches that instance a block alone get that block's own
extraction. Extraction is capacitance only.

.. image:: layout.png

The plot is drawn by ``doc/layout_png.py`` from ``build/gds/krestel_bias.gds``.

Top cell
--------

The blocks stand 8 um apart with their port edges level, from the left the trim network, the core, the
start-up, the enable block and the mirror. The mirror has its ports on its bottom edge and is turned by 180
degrees, so that its vp port faces the core. A channel of met2 tracks above the blocks joins the shared nets:
tap, sb, x, vss, vdd, vp and vdd from the bottom, then vc, which joins the mirror's cascode gates to the
start-up's vc sink, and the enable block's run, stby, hold and off0 to off3. The vp track runs between the two
vdd tracks over a met1 plate on vdd, so that its wiring faces vdd rather than the substrate, and the start-up and
the enable block stand between the core and the mirror to keep the track short. vc hangs from vdd and lies next
to the upper vdd track. The run track carries vdd's ripple and lies away from sb, x and tap, and no enable line
crosses an array. Each pin rises on met3 to the top edge and is labelled there; vss_su is the start-up's own
return, beside its block.

.. list-table::
   :header-rows: 1

   * - Pin
     - x (um)
   * - vdd
     - 5.975
   * - r14, r13, r12, r11, r10
     - 34.72, 42.77, 50.82, 58.87, 66.92
   * - vss
     - 71.045
   * - tc4, tc3, tc2, tc1, tc0
     - 81.895, 82.795, 83.695, 84.595, 85.495
   * - vss_su
     - 250.375
   * - vdd_su
     - 286.625
   * - ena, en0, en1, en2, en3
     - 312.51, 319.95, 324.91, 329.87, 334.83
   * - iout3, iout2, iout1, iout0
     - 379.655, 391.265, 402.875, 414.485

Every pin is on met3 at the top edge (y = 26.7 um in the cell's frame).

Core
----

The divider array holds 68 identical 0.35 x 250 um strips in one guard ring: two dummies at each end and
dividers a and b in a b b a order, so that both serpentines have the same centroid. Each end of the array
alternates met1 links between neighbours with met2 links over two strips. MA and MB form one row (dummy, b, b,
a, b, b, dummy) in a ring of its own at the top right, mirrored about MA, and each pair of MB units shares its
facing drains so that vp's metal borders only vp and gb. Beside the array and under the row stand the two
halves of cgb (63 x 56 um each) and cga (24 x 24 um) on one met3 plate on x, with their capm plates joined on
met4, and below them the two dampers on a met3 plate of their own on vss, away from ga's and gb's wiring. No MIM
lies over the array, since capm.10 allows no poly or met1 edge under a capm.

Mirror
------

The eleven 64/6.4 units (MP_A, MP_B, MOB and the eight output units) are split into halves of two 16 um fingers
and placed in two rows on one diffusion each, with a dummy finger at both ends of every row. The second row
holds the units of the first turned about the centre, so every unit has its centroid at the centre of the array.
One poly line carries vp along each row under a met1 strap. The cascodes and MCB stand beside the second row
inside the same n-well ring, and MND and MNS share one diffusion outside it. The vp MIM (4 x 50 x 50 um) stands
beside the array on the same n-well, with its met3 plate on vdd. It cannot lie over the transistors because the
kit's rule capm.10 allows no diffusion, poly, li or met1 edge under a capm. The kit's sky130A.lydrc checks that
rule and the deck that signoff runs does not. The four vc MIMs (45 x 45 um, met3 plate on vdd) stand in a row
above the vp MIMs on the same plate, and vc reaches them on met4 up the right-hand side. vc also leaves on met3
at the bottom edge, from the foot of that riser, for the start-up's vc sink. The four output
switches stand below the sink pair, each drain on its output's drain track and each source on its own met1 to
the substrate ring. In both channels and between the bus columns a vdd line separates each output's drain track
from the next and from vn's, since a switched drain falls 1.5 V in about 50 ns and would drag its neighbour with
it. That leaves 0.6 to 1.4 fF between two such nets, against 31 fF without the lines.

Trim network
------------

The feed-forward's 16 strips of 0.35 x 500 um stand in one column at the left with two dummies at each end. The
rest of the block is a column of rings on a vss spine: the five R1 switches, the R1 array, the tap tree with its
inverters, and the TC string in four tiers. The R1 array holds 25 units of 1.41 x 8.8 um and two dummies at each
end, with the base and the segments interleaved symmetrically about the centre, so that every segment has the
base's centroid. The switches stand in chain order, so that neighbours share a strap and R1's current returns on
a vss port of its own. The TC string's strips are 1.66 um apart, so that each of the 32 taps rises in its own
column into the first level of the tree.

Magic's resistance extraction, tried outside sign-off, puts the switch row's wiring at 27 ohm at code 31 against
93 ohm for the five switches themselves, 0.49% of R1 in all. The same extraction adds about 10 ohm at the top
head of every res_high_po strip, which the kit's model already counts, so the rows use the capacitance-only
extraction.

Enable block
------------

The four 0.35 x 250 um resistors stand in a guard ring at the left, and the four 2 pF MIMs in a column beside
them on one met3 plate on vss, with nothing under them. A band of fourteen columns under the top edge holds the
two inverters, the four nand gates, both standby switches and the nor that makes go from stby and hold, each
column's nfet and pfet on one poly gate. run, stby and go run on met3 between the rows. The feed-forward's switch stands above the top of its string in the
trim network, with its own n-well tap, and takes stby from the channel.

Start-up
--------

The 22 resistors of the start-up stand at the left in one guard ring of 250 um strips and shorter ones: the
two timers' eight strips each, the sink copy's three, the injector's 150 um strip and the two sinks' 64 and
32 um strips. A logic row under the top edge, laid out like the enable block's, holds the injector's two
switches, the inverters, the sink's nor, both sinks, the hold nor and the timers' reset nfets, with nine met3
lines between its rows out to the strip heads. To the right, one n-well ring on vdd_su holds the vp copy (three
2/6.4 units on one diffusion) and the 16/3.2 sink copy on one vp gate line, the twelve 0.5/15 pull-up units in
six rows of two, and a bay with the nand's pfets, the det pfet that standby turns on and the det MIM. The
detector (four 1/5 fingers on one diffusion, the diode at the end) and the nand's nfets stand in a substrate
ring below, and the timers' four 32 x 32 um MIMs below that, on one met3 plate on vss.

Own rows
--------

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Row
     - Cell
     - Bench and limit
   * - core_divider_ratio
     - krestel_core
     - ``bench/core_divider.sp`` forces x to 0.8 V and the tap to 0.34 V and compares both gate ratios with
       21/32 and 30/32, at most 0.5%.
   * - mirror_ratio
     - krestel_mirror
     - ``bench/mirror.sp`` pulls 5 uA from vp, holds x and the outputs at 0.8 V and compares each output with
       twice the input, at most 0.1%. One finger of an output's eight moves it by 12.5%.
   * - trim_r1_match
     - krestel_trim
     - ``bench/trim_r1.sp`` holds sb and vdd at 0.17 V, so that the feed-forward carries no current, and
       compares R1 at codes 0, 16 and 31 with 18.25, 14.25 and 10.5 units of the kit's resistor plus none, one
       and five of the kit's 40/0.15 switch, at most 0.1% (a tenth of the smallest step).
   * - startup_branch_alone
     - krestel_startup
     - ``bench/startup_block.sp`` holds vp with one 64/6.4 unit as a diode at 5 uA and x at 0.8 V, and
       measures the current from vdd_su, at most 1 uA.
   * - enable_levels
     - krestel_enable
     - ``bench/enable_block.sp`` sets five input states at DC (standby, then running with en at 1111, 1010 and
       0101, and running with en at 1111 while the start-up's hold is high), with vp and x on 1 Mohm to the
       other rail, and counts the 40 checked nodes that sit more than 10% of vdd from their rail, at most 0.
   * - top_function
     - krestel_bias
     - ``bench/func.sp`` on the top cell at tt, at most 6%.

vp's capacitance
----------------

The ripple at 1 MHz rises by about 0.04 %/V at slow_cold for every fF from vp to a quiet node.
``python3 doc/vp_capacitance.py build/extracted/krestel_bias.spice``, after
``signoff extract signoff/krestel_layout.toml krestel_bias``, lists it net by net. On the extracted top vp has
21.13 pF to vdd (20 pF of MIM and 1.12 pF of wiring) and 143.2 fF to other nets, 0.68% of that. Of the 143 fF,
73.2 fF goes to the mirror's six cascoded drain nodes, which follow vdd and cost little, 22.0 fF to vss,
15.8 fF to vdd_su, 7.6 fF to vc, which the vc MIMs hold to vdd, and 1.8 fF to run, which sits at vdd. About
12 fF of the 21 fF to vss is the fringe that Magic gives the capm edges. The gates add about 20 pF to vp's
capacitance to vdd at 1 MHz (41.5 pF for the whole node at tt), so the share against all of it is near 0.34%.
