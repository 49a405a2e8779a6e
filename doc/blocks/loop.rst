.. ==============================================================================
.. loop.rst  phase loop logic of the receive lane
.. ==============================================================================

==========
Phase Loop
==========

1. Design
=========

The phase loop turns the deserialiser's 16-bit word into the ring DAC's proportional and integral codes. rx_bbpd
registers the word on each ck156 rise and takes an Alexander vote at every data transition of the half-word
(8 UI). The votes are summed into one decision of early, late or none by majority, and a tie or a word with no
transition gives none. rx_loop_filter registers the decision on the next ck156 rise as pup (late, speed the ring
up) or pdn (early, slow it down), so each output is held for one ck156 cycle a vote. The same votes feed an
accumulator on ck78 that moves the fine code by one step each time it reaches the threshold. rx_loop joins the
two blocks and holds a reset synchroniser for each clock.

After reset the loop runs in acquisition, with the gain kp_acq on the proportional segment (1 + 2 kp fine steps)
and the integral threshold threshold_acq. After acq_length ck156 cycles it switches to tracking, with kp_track and
threshold_track, and asserts tracking. The gains, thresholds and length are ports, set from the LOOP register in
rx_logic and tied in the lane's co-simulation wrapper to kp 3 and 1, thresholds 8 and 32 and 25 cycles. The lane
opens its compare window 32 bits after tracking rises.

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
     - 156.25 MHz word clock from clk_div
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
     - deserialiser word, data on q[7:0] (q0 earliest), edges on q[15:8]
   * - fine_init[6:0]
     - in
     - static
     - fine code loaded at reset, and passed to fine until the first ck78 rise after it
   * - acq_length[11:0]
     - in
     - static
     - length of acquisition in ck156 cycles (25 in the lane, 200 UI, and 625 in rx_logic)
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
     - ck156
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
   :widths: 24 10 10 56

   * - Register
     - Bits
     - Clock
     - Reset value and use
   * - word
     - 16
     - ck156
     - 0, input register of rx_bbpd
   * - last_data, last_edge
     - 1 each
     - ck156
     - 0, d[7] and e[7] of the previous word
   * - word_valid, last_valid
     - 1 each
     - ck156
     - 0, ignore the boundary vote until two words have been captured
   * - pup, pdn, pup_last, pdn_last
     - 1 each
     - ck156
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
e[7] lies between d[7] and the next word's d[0], so it is voted one word later, against the stored d[7] and e[7].
This costs no cycle of latency. The first word after reset has no stored bits and casts no boundary vote.

5. Clocks and Reset
===================

rst_n asserts every register at once and is released by rx_sync, the two-stage synchroniser of the logic, in each
clock domain, so the outputs are known after reset even with ck156 and ck78 stopped. During reset the outputs are
pup = pdn = 0, kp = kp_acq, tracking = 0 and fine = fine_init.

ck78 is taken as a clock related to ck156, because it comes from the same ripple divider. Each ck78 rise reads pup,
pdn and their one-cycle-older copies, which covers the two ck156 votes of one ck78 cycle. The ck78 rise lags a ck156
rise by a fixed divider delay, so whether it sees the values before or after that rise, every vote is counted
exactly once. The crossing must be timed with ck78 declared as a clock generated from ck156. tracking and the
static inputs cross the same way.

6. Co-simulation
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

7. Results
==========

The loop was run in Icarus (bench logic, every testbench under tests/rtl) and in ngspice (bench cosim,
benches/cosim/smoke.sp), both with the ports above. The latency is counted from the ck156 rise that captures a
voting word, with q changing 3.3 ns after each ck156 rise as from the deserialiser. The smoke deck
switches the word from FFFF (no vote) to 55AA (late on every transition) and measures pup after the two kit
inverters, loaded by 10 fF, at the vdd/2 crossing. The results are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Source
   * - loop_latency_ck156 (pup and pdn, both modes)
     - 1 cycle
     - tb_loop_latency, RTL
   * - pup_delay_ck156 at tt, ss, ff
     - 1.022, 1.025, 1.020 cycles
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
