.. ==============================================================================
.. design_review.rst  review findings and the runs that cover them
.. ==============================================================================

=========================
HAKRO Design Review Table
=========================

1. Plan Review
==============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below gives the
failing case, its severity, the fix and the test or run that covers it in this project. A run named as "not
built yet" does not exist in the project today, and its finding is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - One vote a 16 UI word with four words of latency gives a limit cycle of 0.14 to 0.29 UIpp.
     - serious
     - Vote and proportional path on ck156 (8 UI), at most two ck156 cycles to the DAC's proportional segment
       (pup, pdn, kp). Integral path on ck78.
     - tests/rtl/tb_loop_latency.sv counts the cycles from a forced vote to pup or pdn. The model run that prints
       the sampling-phase wander at each corner is not built yet.
   * - R2
     - Counting ck78 in refclk windows cannot resolve one fine step inside the lock budget.
     - serious
     - Full-rate frequency count. Each window long enough that one count is at most half its step.
     - Not built yet (rx_freq_detect and the model belong to the logic).
   * - R3
     - The lane compares bits before the loop has locked.
     - serious
     - The lane starts in acquisition from the table's codes and opens its compare window at the lock
       indication plus 32 bits. It measures the ring's frequency at the starting codes before the loop runs.
     - Bench lane prints lead_in_bits, bits_compared and start_error_steps, and the project's row
       lane_start_frequency holds the start within one fine step. The delayed-data make target is not built yet.
   * - R4
     - The twisted ring can rest latched in its common-mode state.
     - serious
     - Start device in ring.sp pulls stage 1 apart while en is low. No bench sets ring initial conditions.
     - Bench ring_start at bands 0 and 31 and fine codes 0 and 127, from the operating point and from a
       supply ramp (typical only so far).
   * - R5
     - DC-coupled pairs have no headroom at a pad common mode of 1.74 V.
     - serious
     - Both pairs coupled by kit capacitors and biased from replicas in rx_bias.
     - Bench amp at pad common modes of 1.56, 1.65 and 1.74 V with both signs of input (typical only so far).
   * - R6
     - The coupling capacitors start charged to the first bit.
     - serious
     - The bench driver starts balanced (3 mA and 3 mA) through the operating point.
     - Every lane deck starts the drivers balanced. The slow-corner print of the gate offset and the
       baseline-shift comparison with the model are not built yet.
   * - R7
     - Band capacitance on one node skews the quarters.
     - serious
     - One ring_band on each of the eight nodes, all on one code.
     - Bench ring_quad at bands 0, 15 and 31 (typical only so far).
   * - R8
     - Multi-bit values and a stopped clock break the clock-domain crossings.
     - serious
     - Gray-coded counts, request and acknowledge snapshots, asynchronous assert and synchronous release of reset.
     - tests/rtl/tb_reset.sv holds ck78 and ck156 still during reset. The synchroniser model with random capture
       delay is not built yet (rx_regs and the crossings belong to the logic).
   * - R9
     - A reference that no band reaches is not flagged.
     - serious
     - A final count check sets the time-out flag. Lock never comes from vote balance alone.
     - Not built yet (rx_band_search, rx_sequencer and the logic bench).
   * - R10
     - CI time left out the planted faults.
     - serious
     - The CPU table counts every fault's reruns. Circuit faults aim at short benches.
     - The CPU and wall time of each CI run are recorded in the design notes.
   * - R11
     - The termination spread leaves out temperature.
     - minor
     - The budget reads 83 to 121 ohm.
     - Bench term, and the lane prints term_ohm from its operating point.

2. Second Review
================

A second review of the plan by reading found the four cases below. Each entry gives the failing case in short,
the fix or the reason for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 28 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A count taken from captured ripple-divider levels and a Gray count that changes later can read 8N
       instead of 8N+8 at a wrap, an error of four fine steps in the last search window.
     - serious
     - rx_freq_detect is to count with one Gray counter on ck312, with no captured levels and doubled windows,
       and the model is to carry divider and clock-tree delays.
     - Not built yet (listed in signoff/pending).
   * - S2
     - After lock at −40 C a die warming to 125 C can run the fine code to an end, and nothing restarts the
       search.
     - serious
     - In tracking, the sequencer is to clear lock and rerun the search when the fine code reaches an end or the
       count leaves its tolerance, with a model case of drift after lock.
     - Not built yet (listed in signoff/pending).
   * - S3
     - A 1 MHz coupling corner lets baseline wander on PRBS31 close the eye, which PRBS7 never shows.
     - serious
     - The coupling corner is 79 kHz at the typical corner and 62 kHz at the slow one. The error-rate estimate
       on PRBS31 statistics with wander belongs to the model.
     - Bench amp prints corner_hz, held below 1 MHz by its own row. The PRBS31 estimate is not built yet.
   * - S4
     - A lane of about 450 bits waits for a lock indication from the count and checker that comes thousands of
       bits later.
     - serious
     - The loop's acquisition length is 25 ck156 cycles (200 UI), set when the co-simulation image is built, and
       the loop's tracking output is the lane's lock indication. The lane opens its compare window 32 bits after
       it. The sequencer's own lock, checked on the model, is not built yet.
     - Bench lane prints tracking_ns, lead_in_bits and bits_compared.
