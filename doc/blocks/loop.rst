.. ==============================================================================
.. loop.rst  phase loop logic of the receive lane
.. ==============================================================================

==========
Phase Loop
==========

1. Design
=========

The phase loop turns the deserialiser's 16-bit word into the ring DAC's proportional and integral codes. rx_bbpd
takes an Alexander vote at every data transition of the half-word (8 UI) straight from q, without an input
register, and sums the votes into one decision of early, late or none by majority. A tie or a word with no
transition gives none. rx_loop_filter registers the decision on the ck156 fall that follows the word's first
ck156 rise, as pup (late, speed the ring up) or pdn (early, slow it down), so each output is held for one ck156
cycle a vote. The same votes feed an accumulator on ck78 that moves the fine code by one step each time it reaches
the threshold. rx_loop joins the two blocks and holds a reset synchroniser for each clock.

After reset the loop runs in acquisition, with the gain kp_acq on the proportional segment (1 + 2 kp fine steps)
and the integral threshold threshold_acq. After acq_length ck156 cycles it switches to tracking, with kp_track and
threshold_track, and asserts tracking. The gains, thresholds and length are ports, set from the LOOP register in
rx_logic and set in the lane's co-simulation wrapper (benches/cosim/lane_loop.sv) by parameters: kp 3 and 1, both
thresholds 32 and 12 cycles. The lane starts from a fine code that its own start deck has corrected to the ring's
target, so the integral path has nothing to pull in, and it opens its compare window at ck156 cycle 13, one cycle
after tracking rises (design notes 1.57).

2. Ports
========

The ports of rx_loop are listed in the table below. Every signal is active high except rst_n.

.. list-table::
   :header-rows: 1
   :widths: 16 8 10 66

   * - Port
     - Dir
     - Clock
     - Function
   * - ck156
     - in
     -
     - 156.25 MHz word clock from clk_div, both edges used
   * - ck78
     - in
     -
     - 78.125 MHz clock, ck156 divided by two in the same ripple divider
   * - rst_n
     - in
     - async
     - reset, asserted low
   * - q[15:0]
     - in
     - ck156
     - deserialiser word, data on q[7:0] (q0 earliest), edges on q[15:8], static for one ck156 cycle
   * - fine_init[6:0]
     - in
     - static
     - fine code loaded at reset, and passed to fine until the first ck78 rise after it
   * - acq_length[11:0]
     - in
     - static
     - length of acquisition in ck156 cycles (12 in the lane, 96 UI, and 625 in rx_logic)
   * - kp_acq[1:0], kp_track[1:0]
     - in
     - static
     - proportional gain in acquisition and in tracking
   * - threshold_acq[7:0], threshold_track[7:0]
     - in
     - static
     - net votes for one fine step in acquisition and in tracking, 0 acting as 1
   * - pup, pdn
     - out
     - ck156 fall
     - proportional segment, speed up and slow down, never both high
   * - kp[1:0]
     - out
     - ck156
     - proportional gain, kp_acq in acquisition and kp_track in tracking
   * - fine[6:0]
     - out
     - ck78
     - integral fine code, saturating at 0 and 127
   * - tracking
     - out
     - ck156
     - high from the switch to tracking until the next reset

3. Registers
============

The accumulator counts net votes (late minus early) and gives back one threshold for each fine step, so no vote is
lost at a step. It keeps counting at a saturated code.

The registers that hold state are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 24 10 12 54

   * - Register
     - Bits
     - Clock
     - Reset value and use
   * - held_data, held_edge
     - 1 each
     - ck156
     - 0, d[7] and e[7] of the word on q at this rise
   * - last_data, last_edge
     - 1 each
     - ck156
     - 0, d[7] and e[7] of the word before, for the boundary vote
   * - held_valid, last_valid
     - 1 each
     - ck156
     - 0, no boundary vote for the word on q when reset is released
   * - pup, pdn, pup_last, pdn_last
     - 1 each
     - ck156 fall
     - 0, decision and its copy one cycle older for the integral path
   * - acq_count, tracking
     - 12, 1
     - ck156
     - 0, acquisition timer and mode
   * - accumulator
     - 10, signed
     - ck78
     - 0, net votes since the last fine step
   * - fine_code, loaded
     - 7, 1
     - ck78
     - 0, fine code and its load flag

4. Votes
========

For each pair of adjacent data bits d[j] and d[j+1] that differ, the edge bit between them votes early when it
equals d[j] and late when it equals d[j+1]. Edge e[j] = q[8+j] lies between d[j] and d[j+1] for j = 0 to 6. Edge
e[7] lies between d[7] and the next word's d[0], so it is voted with the next word, against the stored d[7] and
e[7]. This costs no cycle of latency. The word on q when reset is released casts no boundary vote.

5. Timing
=========

The deserialiser's static output latches change q 3.43 to 3.57 ns after a ck156 rise and hold it until 3.36 to
3.42 ns after the next rise (Samplers 4, ff to ss). The first ck156 rise after the change leaves 2.83 ns at the slow
corner, too little for the vote tree, so pup and pdn are registered on the fall after that rise, 5.9 ns after q
settles. With the logic's clock-tree root and route on each divided clock (one clkbuf_16 and up to 25, 40 and 45 fF
on ck312, ck156 and ck78), q changes 0.072 (ff) to 0.288 ns (ss, -40 C) after the ck156 fall at the port in the
lanes. That fall therefore comes at least 0.07 ns before q can change again, and the logic's own clock tree delays
it further, so hold on the paths from q to pup and pdn rests on the vote tree's minimum delay. Every other register
takes q on a rise. The first vote therefore reaches the DAC half a ck156 cycle after the rise that first sees its
word.

The logic flow must give q an input delay of 0.03 ns (hold) to 0.40 ns (setup) after the ck156 fall at the port. The
least delay is the lanes' earliest change less a margin for the co-simulation's bridges and for mismatch among the
latches. The largest covers a port with no route, whose fall came about 0.09 ns earlier at ss in a deck of the
divider alone that is not kept. The exception covers every path from q, because the rise-edge registers then see q
settle 2.8 ns ahead of their edge and change 3.4 ns after it. While the sequencer searches, rst_n holds the loop in
reset, so pup and pdn need to be timed only at the lane's rate (a 6.4 ns ck156).

The loop alone was synthesised by yosys (stock abc mapping, no timing target) for three sky130_fd_sc_hd corners and
timed by OpenSTA with ideal clocks, a 6.4 ns ck156, q's input delay then in force (0.22 to 0.50 ns), 150 ps edges on
q and 10 fF on every output. This is a check on the structure, not the logic flow. The slacks are listed in the next
table, with the register on the first rise as the alternative that was rejected.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Path from q (OpenSTA, RTL synthesised)
     - ss_100C_1v60
     - tt_025C_1v80
     - ff_n40C_1v95
   * - to pup or pdn on the fall, setup slack
     - 0.70 ns
     - 2.53 ns
     - 2.58 ns
   * - to pup or pdn on the fall, hold slack
     - 0.90 ns
     - 0.61 ns
     - 0.47 ns
   * - to pup or pdn on the first rise, setup slack (rejected)
     - -2.41 ns
     - 0.14 ns
     -

6. Clocks and Reset
===================

rst_n asserts every register at once and is released by rx_sync, the two-stage synchroniser of the logic, in each
clock domain, so the outputs are known after reset even with ck156 and ck78 stopped. During reset the outputs are
pup = pdn = 0, kp = kp_acq, tracking = 0 and fine = fine_init.

ck78 is taken as a clock related to ck156, because it comes from the same ripple divider. Each ck78 rise reads pup,
pdn and their one-cycle-older copies, which covers the two votes of one ck78 cycle. They change on ck156 falls, half
a cycle away from every ck78 edge, so every vote is counted exactly once. tracking and the static inputs change on
ck156 rises, and the ck78 rise 150 ps later sees them one ck78 cycle early or late, which moves no vote. The crossing
must be timed with ck78 declared as a clock generated from ck156.

7. Co-simulation
================

The loop runs in ngspice through d_cosim and Icarus. benches/cosim/lane_loop.sv wraps rx_loop with one input
vector and one output vector, and ``make cosim`` builds build/cosim/lane_loop.vvp (the path must stay lowercase,
because ngspice lowers the case of sim_args). The image is built from rtl/rx_sync.sv, rtl/rx_bbpd.sv,
rtl/rx_loop_filter.sv, rtl/rx_loop.sv and the wrapper. acq_length is the wrapper's parameter ACQ_CYCLES (25),
because ivlng passes at most 32 bits on a port, and the gains and thresholds are tied to 3 and 1 and to 8 and 32.
The nodes are listed on the instance in the order of the table below, MSB first.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Vector
     - Nodes in order
   * - in_vector[25:0]
     - ck156, ck78, rst_n, q15 to q0, fine_init6 to fine_init0
   * - out_vector[11:0]
     - pup, pdn, kp1, kp0, fine6 to fine0, tracking

A lane deck instantiates the loop as follows, with the digital nodes taken from adc_bridge (threshold vdd/2) and
given back through dac_bridge into two sky130_fd_sc_hd__inv_1 in series on vdd_logic for each code line.

.. code-block:: text

   aloop [d_ck156 d_ck78 d_rst d_q15 ... d_q0 d_finit6 ... d_finit0]
   +     [d_pup d_pdn d_kp1 d_kp0 d_fine6 ... d_fine0 d_tracking] loop
   .model loop d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/lane_loop.vvp"] delay=10p
   .model to_logic  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
   .model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

XSPICE bridges and d_cosim default to 1 ns of delay, which is a sixth of a ck156 cycle, so the delays must be set
as shown.

8. Results
==========

8.1 Logic
---------

The loop was run in Icarus (bench logic, every testbench under tests/rtl) and in ngspice (bench cosim,
benches/cosim/smoke.sp), both with the ports above. tb_loop_latency changes q 3.6 ns after each ck156 rise, as the
deserialiser does, and counts from the rise that first sees a voting word. It also fails any change of pup or pdn
away from a clock edge. The smoke deck switches the word from FFFF (no vote) to 55AA (late on every transition) and
measures pup after the two kit inverters, loaded by 10 fF, at the vdd/2 crossing. Its word switches 1 ns after a
ck156 rise, ahead of the fall that samples the vote, so it prints -0.48 cycles. A copy of its tt, ss and ff
decks with the switch moved to 68.6 ns, 3.6 ns after the rise, was run by hand. The results are listed in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Source
   * - loop_latency_ck156 (pup and pdn, both modes)
     - 0.5 cycle
     - tb_loop_latency, RTL
   * - pup_delay_ck156 at tt, ss, ff, word 3.6 ns after the rise
     - 0.522, 0.525, 0.520 cycles
     - copy of the cosim deck, RTL with kit inverters
   * - pup_delay_ck156 at tt, ss, ff, word 1 ns after the rise
     - -0.478, -0.475, -0.480 cycles
     - bench cosim, RTL with kit inverters
   * - kp1 fall after tracking at tt, ss, ff
     - 81, 107, 66 ps
     - bench cosim
   * - tracking after rst_n rises (acq_length = 25)
     - 27 ck156 rises
     - tb_loop_filter, RTL
   * - reset_unknown_outputs
     - 0
     - tb_reset, RTL

8.2 Delay from Sample to DAC
----------------------------

The delay D of the limit cycle (2D + 1) 8 Kp runs from the mean of a word's edge samples to the centroid of the
ring's response, less half the ck156 cycle that the decision is held. Its terms are listed in the next table for
the model's design values (tests/cases/model_typical) and for the circuit at tt.

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 26

   * - Term
     - Model
     - Circuit, tt
     - Source
   * - mean edge sample to the ck0 rise that raises ck156
     - 0.00 ns
     - 0.00 ns
     - word order (Samplers 2)
   * - ck0 rise to ck156 rise
     - 0.30 ns
     - 0.30 ns
     - div_delay_s, estimate
   * - ck156 rise to q change
     - 3.30 ns
     - 3.58 ns
     - deser_delay_s, benches/deser.sp
   * - q change to the ck156 fall after the next rise
     - 6.30 ns
     - 6.02 ns
     - section 5
   * - ck156 fall to the DAC input
     - 0.10 ns
     - 0.14 ns
     - model quarter grid, cosim copy at tt
   * - the ring's response to a kp = 1 edge, as a lag
     - 2.40 ns
     - -4.99 ns
     - ring_settle_s (Ring Oscillator 5) for the model, prop_lag_ns_kp1 of the model bench at tt for the circuit
   * - D
     - 1.94 cycles
     - 0.79 cycles
     - the sum over 6.4 ns

With the decision on the second ck156 rise, as before this change, D was 2.44 cycles, and on the first rise it
would be 1.44. At the tracking step of 3 fine steps (1680 ppm, 0.0134 UI a cycle) the limit cycle is 0.066 UIpp,
against 0.079 and 0.052.

The circuit's ring overshoots every pup and pdn edge and then settles with about 2 ns (Lane Model, section 3.1),
so its settled phase leads that of an ideal step and the lag is negative. The overshoot acts as a phase kick at
each edge, not as a faster loop. On the model bench's folder at tt (error-rate, seed 1) the wander without noise
was 0.149 UIpp with the measured jump, 0.141 UIpp with a jump of 1 (an ideal step) and 0.135 UIpp with a plain lag
of 2.03 ns (copies of the folder), so D with this term does not predict the wander. The circuit's D without the
ring's term is 1.57 cycles.

8.3 Sampling-Phase Wander
-------------------------

The model's error-rate command (section 5.2 of the Lane Model) prints the sampling-phase wander in tracking. The
next table gives it on tests/cases/model_typical for three placements of the decision, at seeds 1, 2 and 3 (seed 1
with the default eight aggressor phases, seeds 2 and 3 with ``--phases 2``, which leaves wander_uipp unchanged).
The first-rise loop was run as a copy of the RTL only. Every figure is from the model with the logic's RTL.

.. list-table::
   :header-rows: 1
   :widths: 40 10 26 24

   * - Decision register
     - D
     - wander_uipp, seeds 1, 2, 3
     - wander_sj_uipp, seed 1
   * - second ck156 rise (before)
     - 2.44
     - 0.148, 0.139, 0.145
     - 0.174
   * - ck156 fall after the first rise
     - 1.94
     - 0.131, 0.123, 0.128
     - 0.157
   * - first ck156 rise (timing not met)
     - 1.44
     - 0.111, 0.130, 0.106
     - 0.149

The wander exceeds the 0.08 UIpp of the project's row in every case. The 0.20 UIpp row under 0.3 UIpp of 1 MHz
jitter is met. At seed 1 the same run gives an error-rate estimate of 4.5e-178 (10003 decisions at +300 ppm,
aggressors at 0.5 UI) and a margin of 60.6 mV. The lock sweep still locks all 64 runs, the worst in 39.25 us, and
the logic bench reports 0 failures of 335 cases with the flag at 1.

The tracking registers were swept on the same folder with the decision on the fall (error-rate ``--phases 2``).
Each wander figure in the table below is the mean of the seeds listed.

.. list-table::
   :header-rows: 1
   :widths: 30 12 16 20 22

   * - Setting
     - Seeds
     - wander_uipp
     - wander_sj_uipp, worst
     - log10_ber, worst
   * - kp_track 0 (1 fine step)
     - 1, 2
     - 0.085
     - 0.576
     - -23.6
   * - kp_track 1 (3 fine steps)
     - 1, 2, 3
     - 0.127
     - 0.160
     - -179.2
   * - kp_track 2 (5 fine steps)
     - 1, 2
     - 0.190
     - 0.212
     - -184.5
   * - kp_track 3 (7 fine steps)
     - 1, 2
     - 0.240
     - 0.266
     - -158.9
   * - threshold_track 8
     - 1, 2, 3
     - 0.134
     - 0.177
     - -195.2
   * - threshold_track 16
     - 1, 2, 3
     - 0.125
     - 0.167
     - -189.2
   * - threshold_track 64
     - 1, 2, 3
     - 0.142
     - 0.158
     - -193.2
   * - threshold_track 128
     - 1, 2, 3
     - 0.126
     - 0.173
     - -189.4

kp_track 1 is the only gain that both exceeds the tracking step's floor (one fine step, 300 ppm and the 754 ppm
slope of the jitter, 1614 ppm) and meets the jitter row. The threshold moves the wander by less than the spread
between seeds, so kp_track = 1 and threshold_track = 32, the reset values, remain the setting.

Over these runs the model's wander follows (2D + 1) 8 Kp plus about 0.06 UI. Steps of 1, 2 and 3 fine steps (2 as
a copy of the folder) give 0.082, 0.096 and 0.116 UIpp at D = 1.44, and D = 1.44, 1.94 and 2.44 give 0.116, 0.127
and 0.144 UIpp at 3 fine steps (means of three seeds). The row therefore leaves about 0.017 UI for the limit cycle.
At the least step the tracking rule allows (0.0129 UI a cycle) that needs D of about 0.15 cycles (1 ns), shorter
than the 3.6 ns from the mean sample to q in the deserialiser alone. The ring's settling is 0.375 cycles of D, and
a copy of the folder with ring_settle_s = 0 moved the first-rise wander only from 0.116 to 0.110 UIpp.

The excess is not noise. With no noise, offset, crosstalk or ring jitter the first-rise loop still wanders 0.110
UIpp, and 0.093 UIpp at 0 ppm (seed 1). A trace of the votes in a copy of the model shows them split between early
and late over about 0.06 UI around the lock point, and no vote in about 16% of half-words. The zero crossings of
random data on the design pulse, through the amplifier and buffer poles, spread over 0.098 UIpp (computed apart
from the model).

8.4 Wander on the Corrected Model
---------------------------------

The model now takes each kp's pup and pdn steps, the ring's overshoot and its settling from its own proportional
deck at each corner (Lane Model, section 3.1). The kp = 1 step is 1764 to 1857 ppm, within 2.4% of the ring_prop
bench, where the folder before held 2554 to 3079 ppm. wander_uipp is now taken without noise, as the limit cycle
of the Architecture's timing budget (section 3.2), and wander_noise_uipp gives the same with the ring's jitter
estimate of 4.0 to 5.8 ps rms. The rows stay unmet on the bench's runs at the three corners, as the next table
shows. Every figure is from the model with the logic's RTL and the corner's measured blocks.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (UIpp)
     - tt
     - ss
     - ff
   * - wander_uipp, no noise (row 0.08)
     - 0.149
     - 0.127
     - 0.157
   * - wander_noise_uipp
     - 0.204
     - 0.198
     - 0.229
   * - wander_sj_uipp (row 0.20)
     - 0.242
     - 0.213
     - 0.320

Three attempts were made on the corners' folders of those runs, each at seeds 1, 2 and 3 with the error-rate
command's defaults (eight aggressor phases, 10 us of wander and 8 us a phase at +300 and -300 ppm). The next table
gives the mean of the three seeds, with the worst in brackets where the row's limit lies between the two.

1. Gains and thresholds that the DAC and the LOOP register offer: kp_track 0 to 3 with threshold_track 8 to 128
   at tt, and the best of them at ss and ff.
2. The filtered DAC reference of design notes 1.50, as ring_jitter_s with the DAC's part scaled by the filtered
   noise at 1 MHz (0.47, 0.41 and 0.54 nA/rtHz at tt, ss and ff) over the corner's own (1.27, 1.10 and
   1.45 nA/rtHz). The ring's jitter estimate falls to 1.8, 1.5 and 2.1 ps rms.
3. A loop change the DAC allows: pup and pdn driven only in the half cycle after the ck156 fall that registers
   them (a copy of rx_loop_filter.sv), which halves the mean step of every kp and moves its centroid 1.6 ns
   sooner. As a model study of the next ring, kp = 1 was also scaled to 1000 and 1250 ppm in copies of the
   folders.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Setting: wander_uipp, wander_sj_uipp
     - tt
     - ss
     - ff
   * - kp_track 1, threshold 32 (reset values)
     - 0.143, 0.247
     - 0.139, 0.218
     - 0.159, 0.303
   * - kp_track 0, threshold 16
     - 0.101, 1.00
     - 0.100, 1.00
     - 0.110, 1.00
   * - kp_track 0, threshold 128
     - 0.066, 1.00
     - 0.100, 1.00
     - 0.112, 1.00
   * - kp_track 1, threshold 128
     - 0.141, 0.239
     - 0.137, 0.208
     - 0.150, 0.263
   * - kp_track 2, threshold 32
     - 0.197, 0.275
     - 0.197, 0.249
     - 0.212, 0.290
   * - filtered reference, kp_track 0, threshold 128
     - 0.066, 1.00
     - 0.100, 0.455
     - 0.112, 0.482
   * - filtered reference, kp_track 1, threshold 32
     - 0.143, 0.186
     - 0.139, 0.175
     - 0.159, 0.207
   * - filtered reference, kp_track 1, threshold 128
     - 0.141, 0.180
     - 0.137, 0.169
     - 0.150, 0.199 (0.216)
   * - half-cycle pulses, kp_track 1
     - 0.104, 1.00
     - 0.097, 0.72
     - 0.110, 1.00
   * - half-cycle pulses, kp_track 1, filtered reference
     - 0.104, 0.420
     - 0.097, 0.325
     - 0.110, 0.397
   * - half-cycle pulses, kp_track 2
     - 0.119, 0.275
     - 0.116, 0.238
     - 0.128, 0.345
   * - half-cycle pulses, kp_track 2, filtered reference
     - 0.119, 0.160
     - 0.116, 0.161
     - 0.128, 0.193 (0.202)
   * - kp = 1 at 1000 ppm, filtered reference
     - 0.103, 0.320
     - 0.100, 0.198
     - 0.110, 0.338
   * - kp = 1 at 1250 ppm, filtered reference
     - 0.117, 0.161
     - 0.109, 0.164
     - 0.125, 0.208

The full sweep at tt (seed 1) gave wander_uipp from 0.064 to 0.130 at kp_track 0, 0.142 to 0.149 at 1, 0.192 to
0.199 at 2 and 0.247 to 0.260 at 3. At kp_track 0 the loop slips bits under the jitter at every threshold
(wander_sj_uipp 1.00, log10_ber about -1), so its one figure below the row, 0.064 to 0.067 UIpp at tt with
threshold 128, comes with a lane that cannot carry jittered data, and at ss and ff the same setting gives 0.100
and 0.112 UIpp.

No usable setting brings wander_uipp to 0.08 UIpp. Where it falls to about 0.10 UIpp (a mean step of 600 to
1000 ppm), the jitter row fails at tt and ff, because the loop then follows the 754 ppm slope of the 1 MHz
jitter with too little to spare (wander_sj_uipp 0.32 to 1.00). With the step halved the limit cycle
(2D + 1) 8 Kp should fall by half, but the wander falls only from 0.14 to 0.10 UIpp. The rest comes from the
votes near the lock point, which the zero crossings of random data through the channel and the front end spread
over about 0.1 UIpp (section 8.3), and from the longest excursion of 10 us at +300 and -300 ppm, against the
replica's 0.09 UIpp over 256 ns (Lane Model, section 9). The jitter row is met at tt and ss on the filtered
reference, at 0.16 to 0.19 UIpp on every seed, and at ff it reaches 0.199 on the mean but 0.216 at the worst
seed. With half-cycle pulses at kp_track 2 on the filtered reference it reaches 0.16 to 0.19 UIpp on the mean
and 0.202 at the worst ff seed, while wander_uipp is 0.116 to 0.128. Both rows therefore rest on the ring's
redesign: the jitter row on a quieter DAC reference, and the wander row on more than the tracking step, which on
the model cannot take the limit cycle with this detector and delay below about 0.10 UIpp.
