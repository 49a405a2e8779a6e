.. ==============================================================================
.. sampler.rst  samplers, deserialiser and clock divider
.. ==============================================================================

=========================================
Samplers, deserialiser and clock divider
=========================================

1. Design
=========

1.1 Sampler
-----------

Each of the four samplers is a StrongARM latch clocked at 625 MHz. It resets
while ``clk`` is low and decides on the rising edge, which is the sampling
instant. The input pair is nfet_01v8_lvt, because the buffer holds the inputs
at a common mode of 0.89 to 0.94 V and the standard device has too little
overdrive there to meet the clock-to-q budget. The input pair is 0.2 um long
and the regeneration devices are minimum length. With 0.4 um and 0.3 um the
offset sigma was 6.0 mV rather than 8.1 mV, but clock to q reached 310 ps at
the slow corner against the 250 ps budget.

The reset devices are 0.8 um wide. At 0.5 um the internal nodes were not fully
reset within the low phase at the slow corner, and the threshold after a high
decision sat 9 to 13 mV below the one after a low decision. Clock to q also
depends on the input common mode, by about 1.2 ps a millivolt at the slow
corner, so the testbench sets the inputs at the lowest buffer output common
mode.

The output latch drives ``q`` and ``qb`` from both StrongARM outputs and their
inverses at the same time, and a weak long-channel inverter pair holds the
result through the reset phase, so ``q`` is rail to rail for the whole clock
period. A NAND set-reset latch was simulated first. Its input load on the
StrongARM outputs depends on the stored state, and it showed about 9 mV of
offset with mismatch switched off (typical corner, ``q`` loaded by the
deserialiser input), against under 1 mV for the present latch in the same
testbench.

1.2 Deserialiser
----------------

The deserialiser takes the four sample streams (``d0``, ``e0``, ``d1``,
``e1``) into one 16-bit word per ``ck156`` cycle. It contains 332 kit
transistors. Each stream passes one inverter on entry and is then shifted by
dynamic C2MOS flip-flops on the phase half a period after its own sampler
clock, where the sample has settled for 0.56 ns and stays for another
1.04 ns. ``d1`` and ``e1`` are shifted on ``ck90`` and ``e0`` on ``ck0``.
``d0`` is taken on ``ck180`` and then moves to ``ck0``. Each dynamic node is
rewritten every 1.6 ns. Because of the input inverter, every master node
carries its sample in true sense.

The output register is one static latch per bit. A clocked inverter reads a
master node of the shift registers, which holds still through the load window,
so each chain ends in a master latch alone. It writes the latch node in the
window, a static inverter drives ``q`` from that node, and a second clocked
inverter fed back from ``q`` holds the node between windows. ``q`` is
therefore driven at all times and sits at the rails. The load window runs from
a ``ck0`` rise to the following ``ck90`` rise, once per word. It is enabled
when ``ck156`` sampled on ``ck180`` is high in the present and the previous
cycle, which places it in the second ``ck0`` cycle after each ``ck156`` rise.
The word therefore changes a little past the midpoint between ``ck156``
rises, and section 4 gives the delay.

The hold inverter is fed from ``q`` itself, so ``q`` must pass half
supply soon after the window closes. A probe of the deserialiser testbench at
the slow corner showed ``q`` crossing about 0.12 ns after the window's gate
fell, with the latch node keeping its new level.

The window is timed from the divider's local ``ck156``, which the logic does
not load (section 1.3). Note that the delay from a ``ck0`` rise to the rise of
that clock must stay below about 0.6 ns at the slow corner, because it is
sampled on the next ``ck180`` rise. With extra capacitance on the local clock
in copies of the deserialiser testbench, every word still loaded at 0.603 ns
(ss, -40 C) and 0.611 ns (ss, 125 C), and words were lost from 0.627 and
0.631 ns. Without the extra capacitance the delay is 0.381 and 0.406 ns there.

``ck0`` also drives the divider's first stage. The inverters on ``ck90``,
``ck180`` and ``ck270`` are therefore sized to the gate area of the ``ck0``
inverter and the divider's clock devices together, to keep the four quarters
of the ring equally loaded. ``ck270`` is not used otherwise.

1.3 Clock divider
-----------------

The divider is three toggle stages in a ripple chain, 35 transistors in all.
Each stage is a nine-transistor true single-phase clock (TSPC) flip-flop whose
inverting output is fed straight back as data. In the first two stages an
inverter on that output gives the local clock of the next stage, and the local
``ck156`` also clocks the deserialiser's word window. Every internal node is rewritten
within one cycle of its clock, so every starting state leads to toggling and
no reset is needed. Every output edge follows a rising edge of ``ck``. Each
stage's output node is dynamic while its clock is low, for 3.2 ns at most in
the last stage.

Each output port has a driver of its own on the stage's output, in parallel
with the local inverter. The logic's clock-tree root and its route therefore
load no stage and not the word window, and reach the local clocks only
through the drivers' gate-to-drain capacitance. The ports are specified for
one clkbuf_16 and up to 25 fF (``ck312``), 40 fF (``ck156``) and 45 fF
(``ck78``) of route, which every deserialiser, divider, model and lane
testbench hangs on them (cells/clk_roots.sp). At that load the ports' edges
take 85 to 131 ps from 20 to 80% in the lanes (ff to ss), and ``q`` changes
0.07 to 0.29 ns after the port's ``ck156`` fall (Phase Loop document, section
5). Before the drivers were
added, the divider's output inverters drove the ports, the next stage and the
window from one node, and the same load moved the window one ``ck0`` cycle
late at ss (design notes 1.58).

The divider and the deserialiser's shift registers hold no static state.
While the ring is stopped their nodes are left to leakage, so ``ck312``,
``ck156`` and ``ck78`` are undefined until the ring has run for two ``ck156``
periods. ``q`` keeps the last word loaded, or an arbitrary word after power-up,
until the first load window.

2. Word order
=============

The word presented at a ``ck156`` rise holds the samples taken at ``ck0``
rises n-6 to n-3, where n is the ``ck0`` rise just before that ``ck156`` rise.
The table gives the source of each output bit, with sample k+i the i-th
sample of the word in time order.

======  =============  ======  =============
Output  Sample         Output  Sample
======  =============  ======  =============
q0      d0, k          q8      e0, k
q1      d1, k          q9      e1, k
q2      d0, k+1        q10     e0, k+1
q3      d1, k+1        q11     e1, k+1
q4      d0, k+2        q12     e0, k+2
q5      d1, k+2        q13     e1, k+2
q6      d0, k+3        q14     e0, k+3
q7      d1, k+3        q15     e1, k+3
======  =============  ======  =============

3. Device sizes
===============

The sampler's sizes are listed below. Lengths are 0.15 um unless given.

==========================  =================  ===================================
Device                      W / L (um)         Reason
==========================  =================  ===================================
tail                        6                  clock to q
input pair (lvt)            6 / 0.2            overdrive at 0.9 V, clock to q
regeneration, n and p       2                  clock to q
reset pMOS                  0.8                full reset within the low phase
output inverters            0.64 n, 0.96 p     light load on the StrongARM nodes
output drivers              1.5                clock to q into the deserialiser
keepers                     0.42 / 0.5         weak enough to be overdriven
==========================  =================  ===================================

The deserialiser's sizes are listed below, with lengths of 0.15 um.

==========================  =================  ===================================
Device                      W (um)             Reason
==========================  =================  ===================================
input inverters             0.42 n, 0.64 p     light load on the sampler outputs
shift register stages       0.42 n, 0.64 p     rewritten every 1.6 ns
output clocked inverters    0.42 n, 0.64 p     light load on the master nodes
output inverters            0.64 n, 0.96 p     15 fF of route and a flop input
hold clocked inverters      0.42 n, 0.42 p     hold only
phase inverters             2.1 n, 3.15 p      ring load of ``ck0`` and divider
``ck0`` inverter            0.84 n, 1.26 p     shares ``ck0`` with the divider
==========================  =================  ===================================

The phase inverters on ``ck90``, ``ck180`` and ``ck270`` carry the sizes that
the odd-phase dummy loads of the top level copy. The divider's stages use
0.84 um devices, with 0.42 um for the input nMOS and 0.64 um for the precharge
pMOS, and 0.84 / 1.26 um local inverters. The port drivers are 1.26 / 3.15 um
on ``ck312``, 1.68 / 4.2 um on ``ck156`` and 2.1 / 5.25 um on ``ck78``, sized to
the port's route.

4. Measured results
===================

The results below were simulated on the schematic with estimated wire loads, in
the runs ``signoff sim signoff/hakro_rx.toml BENCH --corner CORNER`` with BENCH
set to ``sampler``, ``deser`` and ``div`` and CORNER set to tt, ss and ff. The
divider ran at -40 C and 125 C at each corner as well, and the other benches at
each corner's own temperature. The mismatch samples are run at tt only.

The sampler and deserialiser figures are listed in the next table.

================================  =========  =========  =========  ===========
Quantity                          tt         ss         ff         Limit
================================  =========  =========  =========  ===========
sampler clock to q (ps)           183.7      233.4      150.6      250
sampler supply current (uA)       64.40      64.85      64.58      75
deserialiser word errors          0          0          0          0
q setup to the ck156 rise (ns)    2.91       2.83       2.97       2.5
q hold after the ck156 rise (ns)  3.38       3.42       3.36       2.5
latest q change after ck156 (ns)  3.49       3.57       3.43       none
deserialiser current (mA)         0.227      0.221      0.234      0.6
================================  =========  =========  =========  ===========

Over the 30 mismatch samples at tt the worst offset was 17.0 mV and the sigma
8.1 mV (limit 35 mV on each sample). Clock to q ranged from 179.6 to 187.2 ps
and the supply current from 64.22 to 64.71 uA. Without mismatch the offset was
0.03 mV.

The divider started from all five states and divided by 2, 4 and 8 at tt, ss
and ff at -40 C and 125 C, and at tt and 25 C, with its local ``ck156`` at the
port's period. Its current was 0.073 mA at tt, 0.071 mA at ss and 0.076 mA at
ff, and between 0.068 and 0.081 mA over all nine runs (limit 0.3 mA). Most of
it charges the clock roots and their route, which the earlier testbench, with
a few logic clock pins on each output, left out (0.024 to 0.029 mA).

The threshold after a high decision less the one after a low decision
(sampler_memory_mv of the model bench) was taken by hand with the model
bench's sampler deck (benches/blocks/sampler.sp) at an input common mode of
0.89 V on the schematic. It was -1.2 mV at tt, -0.4 mV at ss and -2.7 mV at
ff, against -13.3 mV at ss with the earlier sizes in the same run. The model
bench prints this figure at each corner from its own common mode.

The three testbenches were also run at the crossed corners of the front end
(section 4 of the front-end document), in the runs ``signoff sim
benches/crossings.toml BENCH --corner CORNER``, the divider at the corner's own
temperature. Every row held there, and the figures are listed in the next
table.

================================  =========  =======  ==========  ==========  ==============
Quantity                          ss_rc_low  ss_cold  ff_hot_low  ff_rc_high  ss_rc_low_cold
================================  =========  =======  ==========  ==========  ==============
sampler clock to q (ps)           233.4      234.1    172.1       150.6       234.1
sampler supply current (uA)       64.85      60.97    63.74       64.58       60.97
deserialiser word errors          0          0        0           0           0
q setup to the ck156 rise (ns)    2.83       2.78     2.93        2.97        2.78
q hold after the ck156 rise (ns)  3.42       3.46     3.36        3.36        3.46
deserialiser current (mA)         0.221      0.210    0.225       0.234       0.210
divider start                     1          1        1           1           1
divider current (mA)              0.071      0.068    0.072       0.076       0.068
================================  =========  =======  ==========  ==========  ==============

The sampler testbench drives ``clk`` through 200 ohm with 50 ps edges and the
inputs through 1 kohm at 0.89 V. ``q`` is loaded by a replica of the
deserialiser's ``d0`` input, its input inverter and first clocked inverter with
the master open as it is whenever ``d0`` changes, and by the top level's 5 fF
of wire. The offset is found by bisection over +-60 mV in eleven steps, each
holding the input for five clock cycles. Clock to q is taken at +-75 mV, half
the smallest eye that the lane allows, from ``clk`` at half supply to ``q`` at
half supply.

The deserialiser testbench drives the four streams from PRBS7 patterns with
50 ps edges through 1 kohm, each changing 0.2 ns after its phase clock, and
takes the local ``ck156`` from the divider with the top level's 10 fF of wire.
The divider's ports carry the logic's clock-tree roots and route, and setup and
hold are taken against the port ``ck156``. Each ``q`` is loaded by the D input of a
sky130_fd_sc_hd__dfrtp_1 (its first inverter) and 15 fF of route, as in the top
level. A bit is counted as an error if it differs from the expected sample at
the ``ck156`` rise or 2.5 ns before or after it. The last 16 samples of each
stream alternate in groups of four, so every output bit toggles there and the
setup and hold search always finds an edge.

The divider testbench runs five dividers for 112 ns: one from the operating
point, two forced into inconsistent input and output states, one with every
stage node at half supply and the clock starting high, and one powered by a
10 ns supply ramp. For each output the period averaged over four cycles after
30 ns must lie within 1% of two, four or eight ``ck`` periods, and that of the
local ``ck156`` within 1% of four. Each divider's ports carry the logic's clock
roots and route, and its local ``ck156`` the deserialiser's window input and
10 fF of wire.
