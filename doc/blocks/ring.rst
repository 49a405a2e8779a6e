.. ==============================================================================
.. ring.rst  ring oscillator of the receive lane
.. ==============================================================================

===============
Ring Oscillator
===============

1. Design
=========

The ring gives the four sampling phases of the lane at 625 MHz. It consists of four ring_stage cells closed with a
twist, eight ring_band cells (one on each ring node, all on one code), one ring_dac that feeds the shared stage
supply vtop, and a start device. Eight clk_buf cells restore the ring nodes to rail levels for the samplers, the
deserialiser and the divider.

Each ring_stage is a pair of inverters from vtop to vss with a pair of cross-coupled keepers at 40% of their
size between outp and outn. Every stage inverts, and stage 1 takes its inputs from stage 4 crossed, so the loop
is odd for the differential mode and the ring oscillates with 45 degrees a stage. The nodes are named by phase:
stage 1 drives p0 and p180, stage 2 p225 and p45, stage 3 p90 and p270, and stage 4 p315 and p135. The pMOS devices
are low-Vt so that vtop stays near 1.1 V at full current and the DAC keeps its headroom at the slow corner.

ring_band places five binary groups of 16, 8, 4, 2 and 1 MIM capacitors of 2 um x 2 um (about 9.5 fF each) on its
node, each unit through its own transmission gate. A higher band code adds capacitance and lowers the frequency.
2 um is the smallest side that the kit's Magic generator draws, so the drawn bank can match the schematic. The
switches sit between the ring node and the capacitors, so an off capacitor floats behind reverse-biased junctions.
At the top of the swing the nMOS of each gate is near cut-off from body effect, and its pMOS carries the capacitor
there. The band bits arrive on the logic supply and are restored on vdd by two inverters a bit in ring.sp, which
give both polarities to the gates.

The unit capacitor sets the size of the ring. A band step is the unit's share of the node capacitance, and near
625 MHz it must stay within a third of the fine range (section 3.3 of the architecture), while the 31 steps must
carry the bands from about 520 to 740 MHz at every corner. The stages are therefore about 4.4 times the size of
the first lane's, and at band 0 each node carries as much as 350 to 420 fF of band capacitors would, depending
on the corner.

The frequency is set by the current into vtop. ring_dac mirrors ten copies of the rx_bias reference device
(500 uA) into a pMOS diode of 151 units, so one unit carries 3.3 uA. A fixed base of 1320 units feeds vtop
directly. The base was 880 units while the ring nodes were estimated at 6 fF of wiring. The drawn nodes carry 102
to 125 fF, and on the extracted ring 880 units left every band about 20% slow, so the base was raised. A fine
unit is 1.5 base units wide (5.0 uA). The integral code fine6..fine0 switches binary groups of 64 to 1 fine units
onto vtop through pMOS drain switches, so the fine code spans about 13% of the current. With fine units of the
base's size the fine code spanned 8%, the band step took up to 0.39 of the fine range on the drawn ring and the
fine step fell to about 390 ppm, which doubled the training's count windows. The proportional segment holds three
groups of 1, 2 and 4 fine units for each direction. On pup the 1-unit group is added, and the 2-unit and 4-unit groups are added when kp0 and kp1 are
high, so K = 1 + 2 kp units are added. On pdn the same K units are cut from the base. Every code input, pdn and kp
included, passes an inverter on vdd before it reaches a switch gate. A 4.5 pF MIM capacitor on vtop holds the stage
supply steady within a cycle.

While en is low, an nMOS pulls p0 to vss and a pMOS pulls p180 to vdd, so stage 1 is held apart and the ring
cannot rest in the common-mode latch. The pull-up is fed from vdd because vtop is current-limited, and a pull-up
from vtop lost the fight with stage 1 and left both outputs low. Both start devices take en restored on vdd.

clk_buf is two inverters on vdd. A ring node swings from 0 V only to vtop, and at 125 C a standard input pMOS
stays half on at the top of that swing, so the first inverter's output falls late and slowly against it. The
input inverter therefore has a high-Vt pMOS (8 um), which is nearly off at the top of the swing, and a low-Vt
nMOS (10 um), which pulls its output down while the ring node is still rising. The pMOS is as wide as the
falling clock edge needs. The output inverter (pMOS 18 um, nMOS 7 um) drives one clk_load. With a standard 5 um
pMOS and an 8 um nMOS at the input, the rising edge took 63.6 ps at ff and 63.3 ps at ff_hot_low at 125 C,
against the 60 ps of the architecture. With the present sizes the edges at tt, ss, ff and ff_hot_low, at -40 and
125 C, rise in 38.3 to 53.0 ps and fall in 34.3 to 52.1 ps (ring_quad on the extracted ring, `signoff sim
signoff/hakro_rx.toml ring_quad --corner CORNER`, and benches/crossings.toml for ff_hot_low). The wider input
gate slows the band ends by 0.8 to 1.6% against the CI run of 0f941bf, and band 31 at ff and -40 C now starts at
578.9 MHz (band cover bench on the extracted ring).

The subcircuit clk_load (cells/clk_load.sp) holds the gate area of one sampler clock pin and
one deserialiser phase pin with 12 fF of route. It loads the odd phases in hakro_rx.sp and every phase in the ring
benches and the frequency table, so it must follow those two pins. It is a load model and not a drawn cell.

The ring (cells/ring.sp) is a cell of the library, so the sign-off run supplies its netlist to every bench, with
ring_stage, ring_band and ring_dac beneath it. The benches include clk_load.sp themselves.

2. Ports
========

The ring level (cells/ring.sp) has the ports listed in the table below. Code inputs are logic levels (0 or
vdd_logic).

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

The ring_band cell has the ports listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

   * - Port
     - Direction
     - Function
   * - node
     - inout
     - ring node
   * - sel4..sel0
     - in
     - band bits on vdd, gates of the nMOS switches
   * - selb4..selb0
     - in
     - inverted band bits on vdd, gates of the pMOS switches
   * - vdd, vss
     - supply
     - pMOS well and capacitor bottom plates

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
     - nMOS 8.8 / 0.15, pMOS lvt 17.6 / 0.35, m 4
     - node capacitance for a band step of 2% with a 9.5 fF unit
   * - ring_stage
     - keeper
     - nMOS 3.52 / 0.15, pMOS lvt 7.04 / 0.35, m 4
     - 40% of the main inverter
   * - ring_band
     - band MIM
     - 2 x 2, m 1 to 16
     - smallest MIM the kit's generator draws
   * - ring_band
     - transmission gate
     - nMOS 0.84 / 0.15, pMOS 0.84 / 0.15, one a unit
     - a time constant near 15 ps with the unit at mid-swing, estimated
   * - ring
     - band bit inverters
     - nMOS 0.42 / 0.15, pMOS 0.84 / 0.15, two a bit
     - static levels on vdd
   * - ring_dac
     - reference sink
     - nMOS 5 / 0.5, m 10
     - ten copies of the rx_bias reference, 500 uA
   * - ring_dac
     - current units
     - pMOS 1.7 / 0.5, m 151 (diode), 1320 (base); pMOS 2.55 / 0.5, m 64 to 1 (fine), 1 to 4 (proportional)
     - 3.3 uA a base unit, 5.0 uA a fine unit
   * - ring_dac
     - drain switches
     - pMOS 2.55 / 0.15, one a fine unit
     - small drop at a unit current
   * - ring_dac
     - vtop capacitor
     - MIM 27 x 27, m 3
     - 4.5 pF, inside the generator's 30 um
   * - ring
     - start devices
     - nMOS 4.5 / 0.15, pMOS 9 / 0.15, m 4
     - overpower stage 1 while en is low
   * - clk_buf
     - input inverter
     - low-Vt nMOS 10 / 0.15, high-Vt pMOS 8 / 0.15
     - pMOS nearly off at the top of the ring swing, which ends at vtop
   * - clk_buf
     - output inverter
     - nMOS 7 / 0.15, pMOS 18 / 0.15
     - edges below 60 ps into clk_load

Every transistor carries junction areas for one finger. ring.sp carries no wire loads: the lane and ring benches
simulate the drawn ring's extraction, and the schematic is what LVS compares it with. Every capacitor is inside the 2 to 30 um range
of the kit's MIM generator.

4. Frequency Table
==================

4.1 Measurement
---------------

Every bench that needs the ring's frequency measures the codes it uses in its own run folder at its own corner,
and no run is kept for another bench. The deck holds the ring with rx_bias for nbias and a clk_buf and clk_load on
every node, and each code is held for a settling time and a window in one transient. The frequency of a window is
the slope of the zero crossings of the four differential phases (p0 - p180 and the three pairs after it), rising
and falling, averaged over every series that spans a period. Their crossings are an eighth of a period apart, so
a window of 1.25 periods is enough. A window with no whole period, or whose series disagree by more than 0.2%, fails
the run, as do a missing count of time points in the log and any ngspice error.

ngspice runs the ring slow by an amount set by its largest time step. At 15 ps that is about 450 ppm at 616 MHz,
and from band to band it follows the square of the frequency within about 20 ppm. At 25 ps it is about 800 ppm
with 150 ppm of scatter from code to code. A window that must be exact is paced: a sine on an isolated capacitor,
gated on for that window alone, holds the steps near 4.5 ps (30 GHz) or 7 ps (20 GHz), and the run fails if a paced
window took a step above 7 or 12 ps.

A code change acts on the drawn ring only after 3 to 5 ns, because the band bits reach their switches through the
ring's restoring inverters and each sel line carries 156 to 246 fF. The ring then follows vtop, which settles in
about 2.0 ns a time constant at tt and 2.1 to 2.4 ns at ss and 125 C. The settling before each window is set by the
kind of change from per-period traces at ss and 125 C, where the ring settles slowest. The next table gives the
times for codes that must read within about 50 ppm (law and fine-step codes) and within about 300 ppm (band sweep).

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Change
     - 50 ppm (ns)
     - 300 ppm (ns)
   * - start after enable
     - 19.0
     - 14.0
   * - one fine unit
     - 13.0
     - 10.0
   * - more fine units or a carry
     - 18.5
     - 14.5
   * - bands switched off below bit 3
     - 15.0
     - 12.0
   * - bit 3 switched off
     - 16.5
     - 13.0
   * - bit 4 switched off
     - 19.0
     - 15.5
   * - one of bits 0 to 2 switched on
     - 15.0
     - 12.0
   * - bit 3 or several bits switched on
     - 21.0
     - 16.0
   * - bit 4 switched on
     - 24.0
     - 19.0

A change of band and fine together takes the longer of the two and 2 ns more.

4.2 Ring Law and Model Table
----------------------------

The model reads a 32 x 128 table at pup = pdn = 0 that comes from the ring's own law, fitted to seven measured codes
and made exact at an anchor near the target (rate/2). The period follows the node capacitance over the DAC current.
The band axis is F(b) = 1 / Q(C(b)), where Q is a cubic in the band's effective capacitance C(b) over its mean. The
fine axis is a power of the DAC current whose exponent falls with the cube of F:

    ln f(b, k) = ln F(b) + (a0 + a1 F(b)^3) ln(1 + u k),   u = 1.5 / 1320

Here u is a fine unit over the DAC base. The fine code carries 14.4% of the current and moves the drawn ring by 7.4%
(band 0) to 8.2% (band 31), so the exponent is fitted and is not 1. C(b) comes from the netlist. The upper plates of
an enabled bit move with the node, and those of an off bit float and are seen through their couplings in series with
their own ground. The band MIM area is counted at a fitted unit value, which also carries the switch's channel, the
switches' capacitor-side diffusions at 1 fF/um2, and the extracted capacitors as they are. Fitted to every band at
both fine ends on the extracted ring at tt, at ss and 125 C and at ff and -40 C, this law left 100 to 200 ppm. A line
in C left 1%, a quadratic 800 to 1300 ppm, and a fine exponent linear in F 500 to 700 ppm. The unit value moved from
10 to 17 fF a 2 um unit between those corners, so it is fitted at each.

The law's codes are read in one run at a 15 ps step, in the order (31, 127), (28, 127), (20, 127), (20, 0), (4, 0),
(0, 0), (0, 127). Every band move in it switches capacitors off only, and the fine code jumps twice. The anchor is the
code nearest the target in a first law, raised by 450 ppm at 616 MHz for the 15 ps step. It is read in a second run,
once at 15 ps and once in a paced window. The ratio of the two scales the law's codes by the square of their
frequency, the law is fitted again with the anchor at five times the weight of a code, and the table is scaled to
be exact at the anchor. The model bench prints every measured code, and every band's range as taken from the law.

`make ring-law` compares the table with codes read in paced windows on the extracted ring. The next table gives the
largest differences in fine steps of the table's own band, with the cost of the table, from the runs of that target
on this revision.

.. list-table::
   :header-rows: 1
   :widths: 22 26 13 13 13 13

   * - Corner
     - Codes compared
     - Worst
     - Within 3 codes of the anchor
     - Nearest 625 MHz, other bands
     - Table time points
   * - tt, 25 C
     - every band at fine 0 and 127
     - 0.523 (band 24, fine 0)
     - 0.029
     - 0.264
     - 11722
   * - ss, 125 C
     - bands 0, 15, 16, 31 at fine 0 and 127
     - 0.726 (band 15, fine 127)
     - 0.021
     - 0.220
     - 11711
   * - ff, -40 C
     - bands 0, 15, 16, 31 at fine 0 and 127
     - 0.766 (band 0, fine 127)
     - 0.012
     - 0.081
     - 13269
   * - Limit
     -
     - 1
     - 0.25
     -
     - 10000 (architecture)

The law stays within the one fine step that the lane's start check allows, and within 0.03 steps next to the
anchor, where the model trains. Its largest errors sit in the bands farthest from the anchor. The table takes 11 700
to 13 300 time points and 61 to 94 CPU seconds a corner, against the architecture's 10 000 points, because its eight
codes each need 15 to 19 ns of settling on the drawn ring.

4.3 Band Sweep
--------------

The ring rows rest on measured codes only. A first run reads bands 31 and 16 at fine 0 and band 0 at fine 127 at 25
ps, and a quadratic in C(b) with a fixed fine exponent of 0.56 places every band within 0.4 to 0.6%. Every band
whose placed range meets 590 to 660 MHz widened by 0.8% is then read at both fine ends in one run at 25 ps. The
fine-127 ends come first and end at the fastest band that the first run places in the interval, where fine 127 and
126, 64 and 63, and 1 and 0 are read in paced windows at about 7 ps, and the fine-0 ends follow. The fine step grows
with frequency and shrinks towards fine 127 (0.436 MHz from fine 0 to 1 and 0.406 MHz from 126 to 127 in band 14 at
tt and -40 C), so the fastest band holds the largest step. Where the sweep puts that band just outside the interval,
as at tt and -40 C (band 14 from 660.33 MHz), the step read there is larger than any reaching band's, and where it
finds a faster reaching band, the step is scaled up by the ratio of the two bands' fine-127 ends. The band ends are
scaled by the ratio of the paced to the 25 ps readings of that band's ends. If any swept band end lies more than
0.8% from where the first run placed it, a band outside the sweep might reach the interval, and the bench fails.

4.4 Cost
--------

The next table gives the time points, Newton iterations and CPU time of the runs, as printed by `signoff sim
signoff/hakro_rx.toml ring --corner CORNER` (table_points of the model bench from `signoff sim signoff/hakro_rx.toml
model --corner tt`), on the extracted ring, with another simulation running beside each.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Run
     - Time points
     - Iterations
     - CPU (s)
   * - ring sweep, tt, -40 C
     - 32518
     - 134472
     - 261.1
   * - ring sweep, tt, 125 C
     - 27951
     - 109849
     - 211.8
   * - ring sweep, ss, -40 C
     - 31538
     - 129197
     - 249.3
   * - ring sweep, ss, 125 C
     - 24800
     - 98873
     - 196.6
   * - ring sweep, ff, -40 C
     - 29934
     - 134484
     - 298.5
   * - ring sweep, ff, 125 C
     - 31344
     - 120532
     - 180.8
   * - model table, tt, 25 C
     - 11722
     - 44929
     - 81.9
   * - Budget of the architecture, sweep
     - 25000
     -
     -
   * - Budget of the architecture, model table
     - 10000
     -
     -

The sweep reads 20 to 26 band ends and six fine-step codes, and each code costs 12 to 19 ns of simulated ring on
the drawn ring, so the sweep exceeds the architecture's budget of 25 000 time points at five of the six points. Both
figures are held by project rows at the architecture's budgets and are open.

5. Benches
==========

Every bench loads each ring node with a clk_buf and each clk_buf with clk_load, and drives the codes through
1 kohm or kit inverters. The table lists the benches.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Bench
     - Content
   * - ring
     - the band sweep of section 4.3. It prints the cover of 590 to 660 MHz, the largest fine step, band 31 at
       fine 0 and band 0 at fine 127 from the first run, and the worst pair of neighbouring bands that reach: their
       band step (the larger difference at fine 0 and 127), the smaller of their fine ranges, and the ratio of the
       two. It also prints the time points, iterations and CPU time of its runs.
   * - ring_law, ring_law_full
     - the model's table of section 4.2 against codes read in paced windows: both fine ends of bands 0, 15, 16 and
       31 (ring_law) or of every band (ring_law_full), the three codes either side of the anchor, and the code
       nearest 625 MHz in every other band that holds it. They print the worst difference in fine steps, overall
       and near the anchor. `make ring-law` runs ring_law_full at tt and ring_law at ss and 125 C and at ff and
       -40 C from benches/ring_law.toml, outside CI.
   * - ring_logic
     - band 31, fine 127, pdn with kp = 3, every code from a kit inverter on vdd_logic, with vdd_logic at vdd,
       0.95 vdd and 1.05 vdd in turn. It prints the largest frequency change in ppm.
   * - ring_start
     - four rings (bands 0 and 31, fine 0 and 127) on a steady supply with en rising at 2 ns, and four more on a
       supply ramped from 0 in 1 ns through 0.5 ohm with en rising at 4 ns, each ring with its own rx_bias and
       50 uA reference. The start time of a stage is the time from the en edge until every later half cycle of
       outp - outn passes 80% of the stage's final swing.
   * - ring_quad
     - bands 0, 15 and 31 at fine 64. The quarters between the rising edges of the 0, 90, 180 and 270 degree
       clk_buf outputs are taken at vdd/2, and each error is scaled to a 1.6 ns period.
   * - ring_prop
     - band 15, fine 64 and kp = 1, pup raised at 30 ns and released at 60 ns. The settling time runs from the
       code edge to the end of the last period more than 10% of the step away from the settled frequency.

The logic supply bound of 100 ppm is a third of the 300 ppm offset that the loop must track, so a droop of the
logic supply can take at most that share.

6. Results
==========

All figures below are from the schematic ring before it was drawn, with estimated wire loads, a DAC base of 880
units and fine units of the base's size. The extracted ring's figures are in Ring Oscillator Layout, section 5.
The table gives the ring bench at every corner and both
temperature ends, as printed by `signoff sim signoff/hakro_rx.toml ring --corner CORNER`.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 12 12 14 12

   * - Corner, temperature
     - cover_pct
     - fine_step_mhz
     - band_low_mhz
     - band_high_mhz
     - band_step_mhz
     - fine_range_mhz
     - band_step_ratio
   * - tt, -40 C
     - 100
     - 0.5266
     - 462.53
     - 906.11
     - 13.717
     - 62.425
     - 0.2197
   * - tt, 125 C
     - 100
     - 0.4738
     - 409.01
     - 767.28
     - 14.348
     - 55.434
     - 0.2588
   * - ss, -40 C
     - 100
     - 0.5115
     - 427.45
     - 849.30
     - 14.704
     - 60.450
     - 0.2432
   * - ss, 125 C
     - 100
     - 0.4730
     - 371.42
     - 744.43
     - 16.506
     - 55.091
     - 0.2996
   * - ff, -40 C
     - 100
     - 0.5271
     - 522.22
     - 976.03
     - 11.771
     - 62.619
     - 0.1880
   * - ff, 125 C
     - 100
     - 0.4801
     - 442.43
     - 773.27
     - 12.678
     - 57.208
     - 0.2216
   * - Limit
     - 100 (specification)
     - 0.6 (specification)
     -
     -
     -
     -
     - 0.333

The lowest band reaches down to 522 MHz at ff and -40 C, and the highest reaches up to 744 MHz at ss and
125 C, so the design aim of 520 to 740 MHz is met at its upper end and missed by 0.4% at its lower end. These
runs took 272 to 342 CPU seconds a temperature.

The next table gives the logic supply bench, as printed by `signoff sim signoff/hakro_rx.toml ring_logic --corner
CORNER`, against its limit of 100 ppm.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - -40 C (ppm)
     - 125 C (ppm)
   * - tt
     - 5.0
     - 6.7
   * - ss
     - 1.3
     - 4.9
   * - ff
     - 0.4
     - 24.4

The ring bench was run again at tt and both temperature ends after the ring became a library cell, and it printed
the same figures.

The next table gives the start-up and quadrature benches at every corner and both temperature ends, as printed by
`signoff sim signoff/hakro_rx.toml BENCH --corner CORNER --at temp=TEMP` with BENCH ring_start or ring_quad. The
rows at 25 C were run with temp=25. ring_start_ns is the worst of its eight rings. The ring_quad figures are for
band 15 and fine 64, except quad_error_ps, which is the worst of bands 0, 15 and 31.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner, temperature
     - ring_start_ns
     - quad_error_ps
     - clk_rise_ps
     - clk_fall_ps
     - ring_ma
     - clk_buf_ma
   * - tt, -40 C
     - 1.278
     - 4.27
     - 51.9
     - 41.1
     - 3.44
     - 0.74
   * - tt, 25 C
     - 1.371
     - 3.92
     - 58.0
     - 47.6
     - 3.53
     - 0.84
   * - tt, 125 C
     - 3.235
     - 3.45
     - 68.4
     - 54.1
     - 3.64
     - 1.17
   * - ss, -40 C
     - 1.401
     - 4.95
     - 51.2
     - 44.6
     - 3.36
     - 0.64
   * - ss, 125 C
     - 2.195
     - 3.77
     - 65.3
     - 58.3
     - 3.56
     - 0.73
   * - ff, -40 C
     - 1.122
     - 3.91
     - 52.6
     - 38.6
     - 3.53
     - 1.21
   * - ff, 125 C
     - 3.783
     - 2.96
     - 82.3
     - 54.6
     - 3.74
     - 1.91
   * - Limit
     - 10
     - 16
     - 60 (architecture)
     - 60 (architecture)
     -
     - 2.0 (architecture)

The 60 ps edge limit is taken from section 2 of the architecture and the 2.0 mA of the eight buffers from its
section 3.4. Neither is a row of the specification. The table above is from the schematic ring with the first
clk_buf (standard input transistors), whose rise missed 60 ps at 125 C.

The clk_buf of section 3 was then run on the extracted ring, as printed by `signoff sim signoff/hakro_rx.toml
ring_quad --corner CORNER` and, for ff_hot_low (ff, 1.71 V), by `signoff sim benches/crossings.toml ring_quad
--corner ff_hot_low`. The next table gives its edges, with the rise of the first clk_buf on the same extracted
ring for comparison.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13

   * - Corner, temperature
     - clk_rise_ps
     - clk_fall_ps
     - quad_error_ps
     - clk_buf_ma
     - first clk_buf rise (ps)
   * - tt, -40 C
     - 38.3
     - 36.2
     - 3.07
     - 0.81
     - 44.7
   * - tt, 125 C
     - 50.5
     - 48.4
     - 2.72
     - 0.96
     - 57.1
   * - ss, -40 C
     - 43.8
     - 41.8
     - 3.58
     - 0.72
     - 46.8
   * - ss, 125 C
     - 50.0
     - 52.1
     - 2.93
     - 0.72
     - 56.1
   * - ff, -40 C
     - 38.8
     - 34.3
     - 2.62
     - 0.98
     - 45.6
   * - ff, 125 C
     - 52.1
     - 48.1
     - 2.34
     - 1.55
     - 63.6
   * - ff_hot_low, 125 C
     - 53.0
     - 50.8
     - 2.21
     - 1.04
     - 63.3

The input gate width on each ring node grew from 13 to 18 um, which moved the band ends 0.8 to 1.6% lower on the
extracted ring (section 5 of the ring layout document gives the cover).

At 125 C the worst start is always a ring on the ramped supply, which needs 2.1 to 3.8 ns after enable against
1.1 to 1.5 ns from the operating point. Every stage still holds its swing within the 10 ns limit.

The proportional step bench runs at the temperature of each corner, as printed by `signoff sim
signoff/hakro_rx.toml ring_prop --corner CORNER`. Its figures are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - prop_step_ppm (kp = 1)
     - prop_settle_ns
   * - tt, 25 C
     - 2176
     - 3.39
   * - ss, 125 C
     - 2099
     - 4.30
   * - ff, -40 C
     - 2181
     - 3.87
   * - Limit
     -
     - 12.8

The ring draws 3.4 to 3.7 mA against the 1.5 mA of the first plan, because the drawable band unit needs the larger
node capacitance. The proportional step of kp = 1 is about 2100 to 2200 ppm, because the fine step grew with the
fine range that the band step needs.

7. Crossed Corners
==================

The crossed corners of benches/crossings.toml combine process, supply, temperature and RC in ways the locked
corners do not. Each bench was run once at each of them at the corner's own temperature, as printed by `signoff
sim benches/crossings.toml BENCH --corner CORNER --at temp=TEMP` (ring_prop without --at). All figures are from the
schematic. The first table gives the start-up, quadrature and proportional step benches.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 16 16 18

   * - Corner, temperature
     - ring_start_ns
     - quad_error_ps
     - clk_rise_ps
     - clk_fall_ps
     - prop_settle_ns
   * - ss_cold, -40 C
     - 1.401
     - 4.95
     - 51.2
     - 44.6
     - 3.59
   * - ff_hot_low, 125 C
     - 3.855
     - 2.75
     - 77.7
     - 57.7
     - 4.71
   * - ff_rc_high, -40 C
     - 1.274
     - 3.91
     - 54.4
     - 39.5
     - 6.45
   * - ss_rc_low, 125 C
     - 2.325
     - 3.76
     - 64.2
     - 56.8
     - 3.51
   * - ss_rc_low_cold, -40 C
     - 1.251
     - 4.94
     - 50.9
     - 43.7
     - 3.99
   * - Limit
     - 10
     - 16
     - 60 (architecture)
     - 60 (architecture)
     - 12.8

The next table gives the ring bench at the same corners.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - Corner, temperature
     - cover_pct
     - fine_step_mhz
     - band_low_mhz
     - band_high_mhz
     - band_step_ratio
   * - ss_cold, -40 C
     - 100
     - 0.5115
     - 427.45
     - 849.30
     - 0.2432
   * - ff_hot_low, 125 C
     - 100
     - 0.4897
     - 436.15
     - 760.65
     - 0.2156
   * - ff_rc_high, -40 C
     - 100
     - 0.5306
     - 442.45
     - 961.47
     - 0.2609
   * - ss_rc_low, 125 C
     - 100
     - 0.4618
     - 430.62
     - 756.96
     - 0.2239
   * - ss_rc_low_cold, -40 C
     - 100
     - 0.5018
     - 493.12
     - 861.27
     - 0.1840
   * - Limit
     - 100 (specification)
     - 0.6 (specification)
     -
     -
     - 0.333

Every row holds at every crossed corner. ss_cold is the ss corner at -40 C and printed the same figures. The
proportional step settles slowest at ff_rc_high (6.45 ns, against 3.87 ns at ff), and the start from a supply
ramp is slowest at ff_hot_low (3.855 ns). The cause of the slower settling at ff_rc_high has not been looked into.

8. Open Items
=============

The band sweep and the model's table exceed the time points that the architecture gives them (section 4.4), and
their project rows stay open. The DAC headroom has not been checked by a bench of its own. The figures of this
document are from the schematic ring unless a table says otherwise. The drawn ring's own figures are in the ring
layout document.
