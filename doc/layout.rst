Layout
======

Each block is drawn by its own klayout.db script beside its netlist's name, ``layout/krestel_core.py``,
``krestel_trim.py``, ``krestel_mirror.py``, ``krestel_startup.py`` and ``krestel_enable.py``, from a few device
and wiring helpers in ``layout/devices.py``, because the kit's KLayout PCell library does not load here.
``layout/krestel_bias.py`` draws them all, places and wires them in the top cell, and writes
``build/gds/CELL.gds`` and the top's abstract ``build/lef/krestel_bias.lef`` (``make layout``). No GDS or LEF
is kept in the repository. ``signoff/krestel_layout.toml`` holds every cell to zero DRC errors (the kit's KLayout
deck and Magic's full rules), an LVS match and one row of its own on that cell alone, checks the LEF, and bounds
the top's area at 0.10 mm². ``signoff/krestel_bias.toml`` gives every cell its layout, so each locked row
simulates the flat extraction of the top, wires between blocks included, and the benches that instance a block
alone get that block's own extraction. Extraction is capacitance only.

.. image:: layout.png

The plot is drawn by ``doc/layout_png.py`` from ``build/gds/krestel_bias.gds``.

Floorplan
---------

The five blocks stand 4 um apart in one row, each at most 266 um tall because the 250 um resistor strips set the
height, with their port edges level. From the left they are the trim network, the core, the start-up, the enable
block and the mirror. The mirror has its ports on its bottom edge and is turned by 180 degrees, so that its vp
port faces the core. The top cell is 325.6 x 292.9 um (0.0954 mm²).

Every capacitor is a cap_mim_m3_2 (cap2m between met4 and met5) stacked over its block's devices, because the
kit's rule capm.10 allows no poly, li, met1, diffusion or tap edge under a capm, while the second MIM may cover
anything. A plate over a 250 um strip couples a few fF to it and so decides which node the strip's gate feels,
so the stacking follows one rule:

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Capacitor
     - Over
     - Plate facing down (met4)
   * - cga, cgb1, cgb2 (x to ga, gb)
     - the divider array and MA/MB
     - x, the only net that may face the dividers
   * - cd1, cd2 (x to vss)
     - the feed-forward string
     - vss
   * - cv1..cv4, cvc1..cvc4 (vp, vc to vdd)
     - the mirror
     - vdd, one sheet over the whole block
   * - co0..co3 (off_i to vss)
     - the enable block's strips
     - vss
   * - cht, ckt1..ckt3 (ht, kt to vss)
     - the start-up's strip array
     - vss

No plate lies over the start-up's vp copy, sink copy or detector, or over R1, whose nodes would then face vss
next to sb's riser. The enable block's lines stay in the enable block and the channel, away from ga, gb and sb.
The det capacitor (5 x 5 um) stays a cap_mim_m3_1 in the start-up's n-well bay, with nothing under it.

Top cell
--------

A channel of met2 tracks above the blocks joins the shared nets: tap, sb, x, vss, vdd, vp and vdd from the
bottom, then vc, which joins the mirror's cascode gates to the start-up's vc sink, and the enable block's run,
stby, hold and off0 to off3. The vp track runs between the two vdd tracks over a met1 plate on vdd, so that its
wiring faces vdd rather than the substrate, and the start-up and the enable block stand between the core and
the mirror to keep the track short. vc hangs from vdd and lies next to the upper vdd track. The run track carries
vdd's ripple and lies away from sb, x and tap. Each pin rises on met3 to the top edge and is labelled there. The
LEF gives each pin as a 0.5 x 1 um met3 rectangle at that edge and covers every other piece of metal, li1 to
met5, with obstructions.

.. list-table::
   :header-rows: 1

   * - Pin
     - x (um)
   * - vdd
     - 5.975
   * - r14, r13, r12, r11, r10
     - 47.3, 55.35, 63.4, 71.45, 79.5
   * - vss
     - 83.625
   * - tc4, tc3, tc2, tc1, tc0
     - 85.525, 86.425, 87.325, 88.225, 89.125
   * - vss_su
     - 187.265
   * - vdd_su
     - 208.915
   * - ena, en1, en2, en0, en3
     - 218.95, 221.03, 221.97, 225.99, 226.97
   * - iout3, iout2, iout1, iout0
     - 319.525, 320.875, 322.225, 323.575

Every pin is on met3 at the top edge (y = 292.94 um, the cell's frame starting at the origin).

Core
----

The divider array holds 68 identical 0.35 x 250 um strips in one guard ring: two dummies at each end and
dividers a and b in a b b a order, so that both serpentines have the same centroid. Each end of the array
alternates met1 links between neighbours with met2 jumps over two strips. MA and MB form one row (dummy, b, b,
a, b, b, dummy) in a ring of its own, mirrored about MA, turned into a column at the array's top right with the
gates towards the array. Each pair of MB units shares its facing drains, so that vp's metal borders only vp and
gb. One met4 plate on x covers the array and the strip under the column, and the three gate capacitors stand on
it with their met5 plates on the gates: cgb's halves (48 x 73.49 um each) at the top under gb's met5 line, cga
(52 x 11.03 um) at the foot. ga runs on met5 over the x plate wherever it can, because 57 fF from ga to the
substrate once left a 1.8% tail that took 20 us to settle, while capacitance to x does no harm.

Mirror
------

The eleven 64/6.4 units (MP_A, MP_B, MOB and the eight output units) are split into halves of two 16 um fingers
and placed in two rows on one diffusion each, with a dummy finger at both ends of every row. The second row
holds the units of the first turned about the centre, so every unit has its centroid at the centre of the array.
One poly line carries vp along each row under a met1 strap. The cascodes and MCB stand beside the second row
inside the same n-well ring, and MND and MNS share one diffusion outside it. The array is drawn as a subcell
and turned by 90 degrees, so that the block is 87.0 x 256.4 um. A met4 sheet on vdd covers the whole block and
carries the vc capacitors (4 x 33.515 x 60.4 um) on the left and the vp capacitors (4 x 41.385 x 60.4 um) on the
right, with a met5 line on vdd between the two plates and a met5 ring on vdd round vp's plate. Without the ring
Magic put about 8 fF from the plate's edge onto the substrate. vp and vc stay below met4 and rise to met5 at one
drop each. In both channels and between the bus columns a vdd line separates each output's drain track from the
next and from vn's, since a switched drain falls 1.5 V in about 50 ns and would drag its neighbour with it. The
outputs and x leave on met2 under a met3 plate on vss with a vss line between each two, because under the vdd
sheet alone an output had 10 fF to vdd and two neighbours shared 7 fF.

Trim network
------------

The feed-forward's 32 strips of 0.35 x 250 um stand in one column at the left with two dummies at each end,
under the two dampers (28.8 x 69.4 um each, x on met5, vss on the met4 plate). The rest of the block is a column
of rings on a vss spine: the five R1 switches, the R1 array, a band with the five code inverters, the tap tree
and the TC string in four tiers. The R1 array holds 25 units of 1.41 x 8.8 um and two dummies at each end, with
the base and the segments interleaved symmetrically about the centre, so that every segment has the base's
centroid. The switches stand in chain order, so that neighbours share a strap and R1's current returns on a vss
port of its own. tc4 to tc0 come down beside tap and cross the tree's top on met4 to their inverters, clear of
sb. The TC string's strips are 1.66 um apart, so that each of the 32 taps rises in its own column into the first
level of the tree. The feed-forward's switch stands above the top of its string with its own n-well tap and
takes stby from the channel.

Magic's resistance extraction, tried outside sign-off on the earlier floorplan, put the switch row's wiring at
27 ohm at code 31 against 93 ohm for the five switches themselves, 0.49% of R1 in all. The same extraction adds
about 10 ohm at the top head of every res_high_po strip, which the kit's model already counts, so the rows use
the capacitance-only extraction.

Enable block
------------

The four 0.35 x 250 um resistors stand in a guard ring at the left, with off0 to off3 rising on met3 over their
own strips. The logic stands beside them in three bands, each column's nfet and pfet on one poly gate: the two
inverters and the nor that makes go from stby and hold at the bottom, two nand gates in the middle, and the
other two nands with the standby switches for vp and x under the top edge, so that vp and x go straight to
their ports. Lines from the lower bands rise on met4. The four edge capacitors (19.5 x 52.45 um each) stand
over the strips and the area beside them below the logic, their vss plates joined on a met4 spine.

Start-up
--------

The 22 resistors of the start-up stand at the left in one guard ring of 250 um strips and shorter ones: the two
timers' eight strips each, the sink copy's three, the injector's 150 um strip and the two sinks' 64 and 32 um
strips. The four timer capacitors (18.2 x 56.18 um each) stand over that array only. To its right, from the top,
stand two logic bands (the injector's switches, the inverters, the sink's nor, both sinks, the hold nor and the
timers' reset nfets), one n-well ring on vdd_su with the vp copy (two 2/6.4 units on one diffusion over the
third), the 16/3.2 sink copy, the twelve 0.5/15 pull-up units one per row and a bay with the nand's pfets, the
pfet that standby turns on and the det MIM, and a substrate ring with the detector (four 1/5 fingers in two rows,
the diode last) and the nand's nfets. A corridor between the array and the column carries vss_su and the
injector's node on met2.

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
21.05 pF to vdd (20 pF of MIM and 1.05 pF of wiring) and 128.2 fF to other nets, 0.61% of that. Of the
128 fF, 73.9 fF goes to the mirror's six cascoded drain nodes, which follow vdd and cost little, 14.9 fF to vss,
12.4 fF to vdd_su, 3.6 fF to vc, which the vc MIMs hold to vdd, and 1.7 fF to run, which sits at vdd. The gates
add about 20 pF to vp's capacitance to vdd at 1 MHz, so the share against all of it is near 0.31%.
