.. ==============================================================================
.. ring.rst  ring oscillator of the receive lane
.. ==============================================================================

===============
Ring Oscillator
===============

1. Design
=========

The ring gives the four sampling phases of the lane at 625 MHz. It consists of four ring_stage cells closed with a
twist, eight ring_band cells (one on each ring node), one ring_dac that feeds the shared stage supply vtop, and a
start device. Eight clk_buf cells restore the ring nodes to rail levels for the samplers, the deserialiser and the
divider.

Each ring_stage is a pair of inverters from vtop to vss with a pair of cross-coupled keepers at 40% of their
size between outp and outn. Every stage inverts, and stage 1 takes its inputs from stage 4 crossed, so the loop
is odd for the differential mode and the ring oscillates with 45 degrees a stage. The nodes are named by phase:
stage 1 drives p0 and p180, stage 2 p225 and p45, stage 3 p90 and p270, and stage 4 p315 and p135. The pMOS devices
are low-Vt so that vtop stays near 1.1 V at full current and the DAC keeps its headroom at the slow corner.

The frequency is set by the current into vtop. ring_dac mirrors two copies of the rx_bias reference device
(100 uA) into a pMOS diode of 112 units, so one unit carries about 0.89 uA. A fixed base of 1112 units feeds vtop
directly. The integral code fine6..fine0 switches binary groups of 64 to 1 units onto vtop through pMOS drain
switches. The proportional segment holds three groups of 1, 2 and 4 units for each direction. On pup the 1-unit
group is added, and the 2-unit and 4-unit groups are added when kp0 and kp1 are high, so K = 1 + 2 kp units are
added. On pdn the same K units are cut from the base. A 1.5 pF MIM capacitor on vtop holds the stage supply
steady within a cycle.

ring_band places five binary groups of 1 um x 1 um MIM capacitors (16, 8, 4, 2 and 1 units) on its node
through nMOS switches driven by band4..band0. A higher band code therefore
adds capacitance and lowers the frequency. The switches sit between the ring node and the capacitors. An off
capacitor then floats behind a reverse-biased junction. With the switches to vss instead, the floating lower
plates were pumped below ground by the ring swing and the frequency drifted by about 0.15 MHz over 100 ns, which
was measured and then removed by this arrangement.

While en is low, an nMOS pulls p0 to vss and a pMOS pulls p180 to vdd, so stage 1 is held apart and the ring
cannot rest in the common-mode latch. The pull-up is fed from vdd because vtop is current-limited, and a pull-up
from vtop lost the fight with stage 1 and left both outputs low.

clk_buf is two inverters on vdd. The first has a strong nMOS so that its threshold lies near the middle of the
0 to 1.1 V ring swing.

2. Ports
========

The ring level (cells/ring.sp) has the ports listed in the table below. Code inputs are logic levels (0 or vdd).

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

   * - Port
     - Direction
     - Function
   * - en
     - in
     - high runs the ring, low holds stage 1 apart
   * - band4..band0
     - in
     - band capacitor code on all eight nodes, higher is slower
   * - fine6..fine0
     - in
     - integral DAC code, higher is faster
   * - pup, pdn
     - in
     - proportional step up or down, never both high
   * - kp1, kp0
     - in
     - proportional size K = 1 + 2 kp fine steps
   * - nbias
     - in
     - gate of the 50 uA nMOS reference in rx_bias
   * - p0 .. p315
     - out
     - ring nodes named by phase, 0 to about 1.1 V
   * - vdd, vss
     - supply
     - receiver supply

3. Sizes
========

The table lists the devices and the reason for each size. Widths and lengths are in um, and m is the number of
parallel units.

.. list-table::
   :header-rows: 1
   :widths: 14 26 24 36

   * - Cell
     - Device
     - Size
     - Reason
   * - ring_stage
     - main inverter
     - nMOS 8 / 0.15, pMOS lvt 16 / 0.35
     - 625 MHz near 1.1 mA with vtop about 1.1 V
   * - ring_stage
     - keeper
     - nMOS 3.2 / 0.15, pMOS lvt 6.4 / 0.35
     - 40% of the main inverter
   * - ring_band
     - band MIM and switch
     - 1 x 1, nMOS 0.5 / 0.15, m 1 to 16
     - about 2.8 fF a unit, the smallest MIM
   * - ring_dac
     - reference sink
     - nMOS 5 / 0.5, m 2
     - two copies of the rx_bias reference, 100 uA
   * - ring_dac
     - current units
     - pMOS 0.5 / 0.5, m 112 (diode), 1112 (base), 64 to 1 (fine), 1 to 4 (proportional)
     - 0.89 uA a unit for a fine step near 0.35 MHz
   * - ring_dac
     - drain switches
     - pMOS 0.5 / 0.15, one a unit
     - below 0.1 V drop at a unit current
   * - ring_dac
     - vtop capacitor
     - MIM 27 x 27
     - 1.5 pF
   * - ring
     - start devices
     - nMOS 4 / 0.15, pMOS 8 / 0.15
     - overpower stage 1 while en is low
   * - clk_buf
     - input inverter
     - nMOS 4 / 0.15, pMOS 2.5 / 0.15
     - threshold near the middle of the ring swing
   * - clk_buf
     - output inverter
     - nMOS 5 / 0.15, pMOS 11 / 0.15
     - edges below 60 ps into 25 fF

Every transistor carries junction areas for one finger. The named wire loads in ring.sp are 2 fF on each ring
node and 5 fF on vtop.

4. Benches
==========

Every bench feeds nbias from a 50 uA source into one nMOS of 5 / 0.5 (the rx_bias reference device), drives the
codes through 1 kohm, and loads each ring node with a clk_buf and each clk_buf with 25 fF.

The command bench ring (benches/ring_bench.py with hakro/ring_table.py) steps the codes in one transient per
table, one window per code, and fits the period to the rising crossings of p0 - p180 in the window. It first
takes bands 0, 8, 16, 24 and 31 at fine 0 and 127. Frequency falls as the band code rises, so these bound the
bands that can reach 590 to 660 MHz, and the period, which is close to linear in the band code, predicts which
of them do. Those bands are then taken at fine 0, 1, 63, 64, 126 and 127. The next band out on each side is
taken at its end nearest the cover, and a band found to reach is added in turn until both sides are out of
range. The cover is the share of 590 to 660 MHz inside the union of the band ranges, and the step is the largest
difference across 0 to 1, 63 to 64 and 126 to 127 in any band that reaches. A code after a band change or a
multi-bit change settles 10 ns before its 6 ns window, and a single-bit step settles 2 ns. A carry such as 63 to
64 turns seven current groups over at once, and their drains kick the shared DAC gate for several nanoseconds.

The deck bench ring_start runs four rings (bands 0 and 31, fine 0 and 127) on a steady supply with en rising at
2 ns, and four more on a supply ramped from 0 in 1 ns through 0.5 ohm with en rising at 4 ns. The start time of a
stage is the time from the en edge until every later half cycle of outp - outn passes 80% of the stage's final
swing. The deck bench ring_quad runs bands 0, 15 and 31 at fine 64 and measures the quarters between the rising
edges of the 0, 90, 180 and 270 degree clk_buf outputs at vdd/2. Each error is scaled to a 1.6 ns period.

The deck bench ring_prop holds band 15, fine 64 and kp = 1, raises pup at 30 ns and releases it at 60 ns. The
settling time is taken from the code edge to the end of the last period that is more than 10% of the step away
from the settled frequency, and the worst of the two edges is printed.

5. Results at Typical
=====================

The table gives the figures printed at tt (1.80 V) by `signoff sim signoff/hakro_rx.toml BENCH --corner tt`, on
the schematic with wire loads. The ring bench runs at -40 and 125 C, the others at 25 C.

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 32

   * - Figure
     - Bench
     - Value
     - Limit
   * - cover_pct at -40 C and 125 C
     - ring
     - 100, 100
     - 100 (specification)
   * - fine_step_mhz at -40 C and 125 C
     - ring
     - 0.447, 0.422
     - 0.6 (specification)
   * - prop_step_ppm (kp = 1)
     - ring_prop
     - 1759 ppm
     -
   * - prop_settle_ns
     - ring_prop
     - 5.51 ns
     - 12.8 ns
   * - ring_start_ns, worst
     - ring_start
     - 9.43 ns
     - 10 ns
   * - ring_start_ns, steady supply only
     - ring_start
     - 1.10 ns
     -
   * - quad_error_ps
     - ring_quad
     - 3.54 ps
     - 16 ps
   * - ring_ma (band 15, fine 64, with DAC)
     - ring_quad
     - 1.12 mA
     - 1.5 mA
   * - clk_buf_ma (eight buffers)
     - ring_quad
     - 0.61 mA
     - 2.0 mA
   * - clk_rise_ps, clk_fall_ps
     - ring_quad
     - 58.1 ps, 51.1 ps
     - 60 ps

The frequency spans are given in the next table, as printed by the same runs.

.. list-table::
   :header-rows: 1
   :widths: 30 24 24 22

   * - Code
     - -40 C
     - 25 C
     - 125 C
   * - band 0, fine 0 to 127
     - 927 to 992 MHz
     -
     - 796 to 849 MHz
   * - band 0, 15, 31 at fine 64
     -
     - 899, 639, 484 MHz
     -
   * - band 31, fine 0 to 127
     - 487 to 530 MHz
     -
     - 431 to 467 MHz
   * - bands reaching 590 to 660 MHz
     - 15 to 24
     -
     - 8 to 16

The worst start is on the supply ramp, where en rises 3 ns after the supply. The first half cycles after en then
last 3 to 5 ns, because the DAC's pMOS diode gate carries about 3 pF and is pulled down by the 100 uA reference
only, so the ring current takes about 8 ns to reach its final value. From a settled supply every stage holds its
swing within 1.1 ns of en. A later en edge, or a faster start of the DAC gate, would widen the 0.6 ns margin.

The quarter errors alternate in sign by about 3 ps. The start devices add drain capacitance on p0 and p180 only.

The pup edge overshoots by about 0.5 MHz for 2 ns before it settles, because the switched drains kick the shared
DAC gate. The overshoot is included in the settling time above.

The ring bench has also been run at the slow corner (ss, 1.71 V, high resistor and capacitor corner). It printed
cover_pct = 100 at both temperatures and fine_step_mhz = 0.447 at -40 C and 0.419 at 125 C. At 125 C the bands
there span 766 to 816 MHz (band 0) and 403 to 438 MHz (band 31), and bands 6 to 14 were taken for the step.

6. Open Items
=============

The ring bench has also been run at the fast corner (ff, 1.89 V, low resistor and capacitor corner). It printed
cover_pct = 100 at both temperatures and fine_step_mhz = 0.449 at -40 C and 0.438 at 125 C. A ring run takes
about 4 CPU minutes a temperature.

The start, quadrature and proportional benches have been run at tt only, as their rows state. The DAC headroom
has not been checked by a bench of its own.
