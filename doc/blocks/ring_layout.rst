.. ==============================================================================
.. ring_layout.rst  drawn ring oscillator
.. ==============================================================================

======================
Ring Oscillator Layout
======================

1. Design
=========

The ring (subcircuit ``ring`` with ring_stage, ring_band and ring_dac beneath it) is drawn flat in one Magic cell
by layout/ring.tcl. Every transistor and capacitor comes from the kit's Magic generators (``sky130::`` procedures),
one generated cell for each distinct size, and the script adds only straight wires, vias and port labels. The
sizes are taken from a short table at the head of the script, so a change in the schematic is made there.

Every finger keeps the schematic's w and l. A device of m units is drawn as one generated array of fingers and
rows, and the DAC's mirror of 151 units as one array of 30 by 5 and a single finger. The extraction holds every
finger as its own transistor, and LVS joins parallel fingers before it compares sizes.

.. figure:: ../img/ring_layout.png
   :width: 100%

   The drawn ring turned a quarter left (the restore inverters at the left end, the DAC and its decoupling
   capacitor at the right). Made by ``make layout-image`` from build/layout/ring.gds.

2. Floorplan
============

The devices stand in one column, right-aligned, with a guard ring around each. To their right lies a field of
vertical metal 3 tracks, one for each net, and right of the tracks stand the MIM capacitor blocks. From the top
the column holds the band and enable restore inverters, the two start devices, then the stages in the order 1, 2,
4 and 3, each followed by the band banks of the nodes it drives, and last the DAC. In that order no ring node
passes more than one other stage on its way.

Every terminal leaves its device on a horizontal metal 2 strap and meets its track through a via 2. Drain and
source straps run over the device's own diffusion contacts, the drain strap in the upper part of each finger and
the source strap in the lower part. A finger of 2 um or wider is contacted over its middle 1 um only, because
full-length contact strips coupled each ring node to the gates of the next stage, where the stage's gain doubles
that coupling. Gate and body straps leave past the right side of the guard ring, the body from the metal 1 on
its lower side. A single narrow finger (w below 1 um) has its gate contact below only, and its drain and source
contacts rise above the guard ring to their straps. Because the devices are right-aligned, no strap crosses any
device but its own.

The eight ring nodes take the first tracks, on a 2 um pitch, nearest the devices. Each track further out adds
about 6 fF to its node through the longer straps, so p45, p225, p135 and p315, whose tracks span three stages,
take the nearest four, and p0, p180, p90 and p270 the next four. The other nets share tracks of 1 um pitch
wherever their spans are apart, and vss takes the last track, next to the capacitors. Each capacitor column
brings its upper plate out on metal 4 above the block, in a staircase so that no strap crosses a column further
left, and its lower plates join a metal 4 bar below the block that ends on the vss track.

3. Device Arrangement
=====================

The devices are drawn as the table below lists. Fingers times rows is the schematic's m.

.. list-table::
   :header-rows: 1
   :widths: 34 26 40

   * - Group
     - Device (w / l in um)
     - Fingers x rows
   * - Stage main pMOS (2 a stage)
     - pfet_01v8_lvt 17.6 / 0.35
     - 4 x 1
   * - Stage keeper pMOS (2 a stage)
     - pfet_01v8_lvt 7.04 / 0.35
     - 4 x 1
   * - Stage main nMOS (2 a stage)
     - nfet_01v8 8.8 / 0.15
     - 4 x 1
   * - Stage keeper nMOS (2 a stage)
     - nfet_01v8 3.52 / 0.15
     - 4 x 1
   * - Band switches (5 pairs a node)
     - nfet_01v8 and pfet_01v8 0.84 / 0.15
     - 16, 8, 4, 2, 1 x 1
   * - Band capacitors (a node)
     - cap_mim_m3_1 2 x 2
     - columns of 8, 8, 8, 4, 2, 1 units
   * - Restore and code inverters
     - nfet_01v8 0.42 / 0.15, pfet_01v8 0.84 / 0.15
     - 1 x 1
   * - Start devices
     - nfet_01v8 4.5 / 0.15, pfet_01v8 9 / 0.15
     - 4 x 1
   * - DAC reference sink
     - nfet_01v8 5 / 0.5
     - 10 x 1
   * - DAC mirror diode
     - pfet_01v8 1.7 / 0.5
     - 30 x 5 and 1 x 1
   * - DAC base
     - pfet_01v8 1.7 / 0.5
     - 22 x 64
   * - DAC integral sources and switches
     - pfet_01v8 1.7 / 0.5 and 1.7 / 0.15
     - up to 32 fingers a row, 64 as 32 x 2
   * - DAC proportional groups
     - pfet_01v8 1.7 / 0.5 and 1.7 / 0.15
     - 1, 2, 4 x 1
   * - vtop decoupling
     - cap_mim_m3_1 27 x 27
     - a column of 3

No array is wider than 32 fingers of 1.7 / 0.5 um, because the latch-up rule (LU.3) keeps every pMOS diffusion
within 15 um of its guard ring.

4. Results
==========

The checks and figures of the drawn ring with the DAC base of 1408 units are given in the table below, each with
the run that gave it.

.. list-table::
   :header-rows: 1
   :widths: 38 28 34

   * - Item
     - Result
     - Run
   * - DRC (KLayout deck and Magic full rules)
     - no violation
     - ``signoff run signoff/hakro_ring.toml --only drc,lvs``
   * - LVS
     - 240 devices and 28 ports match
     - ``signoff run signoff/hakro_ring.toml --only drc,lvs``
   * - Area (ring.area_um2)
     - 138,930 um² (94.9 um x 1464 um)
     - ``signoff run signoff/hakro_ring.toml --only drc,lvs``
   * - Extracted wiring (ring.wiring_fF)
     - 7274 fF
     - ``signoff run signoff/hakro_ring.toml --only pex``

The extracted wiring capacitance of each net class is given in the table below, from build/layout/ring_merged.spice
as ``make layout`` writes it. A net's figure is the sum of all its capacitors, coupling included.

.. list-table::
   :header-rows: 1
   :widths: 46 12 42

   * - Net class
     - Nets
     - Wiring capacitance a net (fF)
   * - Ring nodes p0 to p315
     - 8
     - 109 to 133
   * - Band capacitor upper plates
     - 40
     - 21 to 40
   * - Band selects sel and selb
     - 10
     - 178 to 252
   * - Band and enable inputs, restored enable
     - 8
     - 8 to 34
   * - vtop
     - 1
     - 1655
   * - DAC inputs and inner nets (pref the largest)
     - 42
     - 7 to 1245
   * - vdd and vss
     - 2
     - 2707 and 2835

The ring nodes carry about 20 times the 6 fF that the schematic estimated for their route, and the ring runs
slower on the extracted netlist (section 5).

5. Ring Frequency on the Extracted Netlist
==========================================

The band cover bench (``python3 benches/ring_bench.py cover``) gave the figures in the table below at the typical
corner, on the extracted ring from ``signoff run signoff/hakro_ring.toml`` and on the schematic without its
estimated wire loads from ``signoff sim signoff/hakro_rx.toml ring --corner tt`` before the layout key was set.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 19

   * - Figure
     - Schematic, -40 C
     - Extracted, -40 C
     - Schematic, 125 C
     - Extracted, 125 C
   * - Band 0 to 31 (MHz)
     - 466.6 to 919.9
     - 372.8 to 709.8
     - 412.0 to 776.9
     - 341.3 to 627.1
   * - cover_pct (at least 100)
     - 100
     - 100
     - 100
     - 53.0
   * - fine_step_mhz (at most 0.6)
     - 0.524
     - 0.935
     - 0.480
     - 0.821
   * - band_step_ratio (at most 0.333)
     - 0.222
     - 0.381
     - 0.262
     - 0.385

The highest band reaches only 627 MHz at 125 C, so the extracted ring misses the band cover there. The band step
ratio grows because the bands that reach 590 to 660 MHz are now the first few, where a band step is largest, and
the largest fine step exceeds its limit as well. The node wiring of section 4 is the cause. At the slow corner and -40 C the bands reach
352.4 to 662.7 MHz with a cover of 100%, a band step ratio of 0.372 and a largest fine step of 4.26 MHz. At the
fast corner the cover is 100% at -40 C and 63.2% at 125 C, where the bands reach 634.3 MHz at most. At the slow
corner and 125 C the bench stopped without a figure, because a measuring window of the slowest bands held fewer
than two crossings.

The DAC base was then raised to re-centre the ring on its drawn load (Ring Oscillator, section 1). The ring
bench gave the figures in the table below on the extracted ring, from ``signoff sim signoff/hakro_rx.toml ring
--corner CORNER --at temp=-40,125``. The 1122-unit run used the table anchors and settling times of the schematic,
and the 1408-unit runs used grid-code anchors with 20 ns after a move of more than eight bands. Both came before
the settling times of the frequency table were lengthened, and the fine steps they show are settling errors (a
jump of 38 MHz at ss and -40 C came from one band move read after 9 ns).

.. list-table::
   :header-rows: 1
   :widths: 16 16 12 14 22 20

   * - DAC base
     - Corner
     - cover_pct
     - fine_step_mhz
     - Band 31 to 0 (MHz)
     - band_step_ratio
   * - 1122
     - tt, -40 C
     - 100
     - 1.6195
     - 447.47 to 816.42
     - 0.2948
   * - 1122
     - tt, 125 C
     - 100
     - 0.8806
     - 415.78 to 713.68
     - 0.4161
   * - 1408
     - ss, -40 C
     - 100
     - 37.533
     - 490.15 to 862.04
     - 0.3565
   * - 1408
     - ss, 125 C
     - 100
     - 0.8401
     - 425.41 to 775.69
     - 0.3642
   * - 1408
     - ff, -40 C
     - 100
     - 0.8836
     - 584.53 to 1004.0
     - 0.2954
   * - 1408
     - ff, 125 C
     - 100
     - 0.8387
     - 494.64 to 820.19
     - 0.3684

With 1408 units the bands that reach 590 to 660 MHz run from 5 to 14 at ss and 125 C and from 22 to 31 at ff and
-40 C, and the band cover holds on the interpolated table. Band 31 of the fast corner starts at 584.5 MHz, so the
base cannot rise much further. The band step ratio still exceeds 0.333 at three of the four corners run, and
section 5.1 gives the reason.

5.1 Band Weights
----------------

Each band bit switches its capacitors together with the wiring of their upper plates, from the switch in the
device column to the capacitor block right of the tracks. That wiring is nearly the same for every bit, so the
drawn bits are no longer binary. The table below gives the upper-plate wiring of each bit from
build/layout/ring_merged.spice against the capacitors it switches.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Band bit
     - Capacitors (fF)
     - Upper-plate wiring (fF)
   * - 0
     - 9.5
     - 21.1 to 22.3
   * - 1
     - 19
     - 25.7 to 26.9
   * - 2
     - 38
     - 25.8 to 27.0
   * - 3
     - 76
     - 29.7 to 30.8
   * - 4
     - 152
     - 38.3 to 39.6

The smallest band step is therefore about three times its design value, and the carries into bits 3 and 4 run
the wrong way. The codes in the table below were measured on their own at fine 64, tt and -40 C with a 10 ps
step on the extracted ring with a DAC base of 1122 units, by ``ring_table.measure`` on the run folder of
``signoff sim signoff/hakro_rx.toml ring --corner tt --at temp=-40,125``.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Band pair
     - Frequencies (MHz)
     - Step (MHz)
   * - 0 to 1
     - 788.834, 759.716
     - -29.118
   * - 3 to 4
     - 724.179, 719.333
     - -4.846
   * - 7 to 8
     - 668.054, 673.465
     - +5.411
   * - 15 to 16
     - 584.575, 596.262
     - +11.687

The frequency table (Ring Oscillator, section 4) interpolates between bands 0, 5, 10, 16, 21, 26 and 31 and cannot
show these steps, so the cover and band step figures of the extracted ring hold only at those bands. The band
bank must be drawn so that each bit switches little wiring of its own (switches beside their capacitors) before
those rows can be judged on the drawn ring.

6. Simulation Netlist
=====================

Magic's extraction holds 2270 transistor fingers and capacitor units, and a 40 ns ring run on it took about 20
times as long as on the schematic. make layout therefore joins every group of parallel fingers with equal nets, w and l into
one device with m, with the junction areas kept on their own nets, and keeps every extracted capacitor
(layout/merge_devices.py). The result, build/layout/ring_merged.spice, has the 240 devices of the schematic and is
the netlist that both the ring configuration and the receiver's configuration simulate.

7. Building
===========

``make layout`` runs Magic in batch on layout/ring.tcl, writes build/layout/ring.gds, asks ``signoff extract`` for
Magic's extraction and merges it. A script error leaves no GDS, and the rule then fails. ``make layout-image``
draws the picture of section 1.
