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
vertical metal 3 tracks, one for each net, and right of the tracks stand the band banks and the vtop capacitor.
From the top the column holds the band and enable restore inverters, the two start devices, then the stages in
the order 1, 2, 4 and 3, each followed by the band banks of the nodes it drives, and last the DAC. In that order
no ring node passes more than one other stage on its way.

A band bank stands right of the tracks, level with the gap that it leaves in the column. From the left it holds a
local metal 3 track for its node, reached from the node's track by one strap, the ten switches of its five bits
right-aligned with the smallest bit at the top, a local track for each bit's upper plates, and the capacitor
columns with the smallest bit nearest. The switches' drains reach the node's local track, and their gates and
bodies reach the sel, selb, vdd and vss tracks on the left. Each bit's upper-plate track runs from its switches up
to the capacitor straps, so its wiring grows with the bit. When the switches stood in the column, every bit's upper
plates crossed the whole track field, and each bit carried about the same 21 to 40 fF, which left the band code
far from binary (design notes 1.42).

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
wherever their spans are apart, and vss takes the last track, next to the band banks. Each capacitor column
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
     - columns of 1, 2, 4, 8, 8, 8 units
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
     - 22 x 60
   * - DAC integral sources and switches
     - pfet_01v8 2.55 / 0.5 and 2.55 / 0.15
     - up to 32 fingers a row, 64 as 32 x 2
   * - DAC proportional groups
     - pfet_01v8 2.55 / 0.5 and 2.55 / 0.15
     - 1, 2, 4 x 1
   * - vtop decoupling
     - cap_mim_m3_1 27 x 27
     - a column of 3

No array is wider than 32 fingers of 1.7 / 0.5 um, because the latch-up rule (LU.3) keeps every pMOS diffusion
within 15 um of its guard ring.

4. Results
==========

The checks and figures of the drawn ring with the band banks beside their capacitors and the DAC base of 1320
units are given in the table below, each with the run that gave it.

.. list-table::
   :header-rows: 1
   :widths: 38 28 34

   * - Item
     - Result
     - Run
   * - DRC (KLayout deck and Magic full rules)
     - no violation
     - ``signoff run signoff/hakro_ring.toml --only drc,lvs,pex``
   * - LVS
     - 240 devices and 28 ports match
     - ``signoff run signoff/hakro_ring.toml --only drc,lvs,pex``
   * - Area (ring.area_um2)
     - 165,480 um² (111.2 um x 1488 um)
     - ``signoff run signoff/hakro_ring.toml --only drc,lvs,pex``
   * - Extracted wiring (ring.wiring_fF)
     - 6756 fF
     - ``signoff run signoff/hakro_ring.toml --only drc,lvs,pex``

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
     - 102 to 125
   * - Band capacitor upper plates, bits 0 to 4
     - 40
     - 4.3, 8.4, 14.0, 22.9 and 35.7 (the same on every node)
   * - Band selects sel and selb
     - 10
     - 156 to 246
   * - Band and enable inputs, restored enable
     - 8
     - 8 to 34
   * - vtop
     - 1
     - 1566
   * - DAC inputs and inner nets (pref the largest)
     - 30
     - 7 to 1163
   * - vdd and vss
     - 2
     - 2655 and 2809

With their wiring the five band bits stand at 13.8, 27.4, 52, 99 and 188 fF, a radix of 1.9 to 2.0. The carry into
bit 4 is the largest error: bit 4 is 4.4 fF smaller than bits 0 to 3 together, so band 16 runs slightly faster
than band 15. The ring nodes carry about 20 times the 6 fF that the schematic first estimated for their route,
and the DAC's base was raised to carry them (Ring Oscillator, section 1).

5. Ring Frequency on the Extracted Netlist
==========================================

The band cover bench (``python3 benches/ring_bench.py cover``) gave the figures in the table below on the extracted
ring alone, in the CI run of revision 3be6a07 (``.ci/run`` on a clean clone, signoff/hakro_ring.toml, SIGNOFF
PASS), with the frequency table of every band (Ring Oscillator, section 4). signoff/hakro_ring.toml holds the
band cover as its row; the fine step and band step ratio are the receiver's rows, which its own configuration
takes on the same netlist.

.. list-table::
   :header-rows: 1
   :widths: 18 12 14 22 14 20

   * - Corner
     - cover_pct
     - fine_step_mhz
     - Band 31 to 0 (MHz)
     - band_step_ratio
     - Bands reaching 590 to 660 MHz
   * - tt, -40 C
     - 100
     - 0.4228
     - 521.25 to 909.25
     - 0.2328
     - 15 to 27
   * - tt, 125 C
     - 100
     - 0.4071
     - 458.39 to 788.79
     - 0.2625
     - 6 to 17
   * - ss, -40 C
     - 100
     - 0.4349
     - 480.54 to 848.12
     - 0.2428
     - 10 to 21
   * - ss, 125 C
     - 100
     - 0.4059
     - 421.28 to 760.10
     - 0.2925
     - 4 to 13
   * - ff, -40 C
     - 100
     - 0.4328
     - 578.88 to 979.69
     - 0.2039
     - 20 to 31
   * - ff, 125 C
     - 100
     - 0.4030
     - 489.04 to 800.41
     - 0.2435
     - 8 to 20
   * - Limit
     - 100
     - 0.6
     -
     - 0.333
     -

Band 31 of the fast corner at -40 C starts at 578.9 MHz, 11.1 MHz below the band cover's lower end, so the DAC base
cannot rise further, and the slowest point (ss, 125 C) reaches 760.1 MHz at band 0. The figures of the earlier
drawing, with the band switches in the column, are in design notes 1.36.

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
