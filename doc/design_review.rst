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
     - tests/rtl/tb_loop_latency.sv counts the cycles from a forced vote to pup or pdn (0.5 ck156 cycle, votes
       taken from the static word and registered on the ck156 fall). Bench model prints wander_uipp at each
       corner, held at 0.08 UIpp by the project row model_wander, which is not met (signoff/pending).
   * - R2
     - Counting ck78 in refclk windows cannot resolve one fine step inside the lock budget.
     - serious
     - Full-rate frequency count. Each window long enough that one count is at most half its step.
     - tests/rtl/tb_freq_detect.sv puts the ring at 8 x f_ref x (1 +- 560 ppm) and requires count errors of
       opposite sign. The model's lock sweep from every band at +-300 ppm prints lock_time_us and
       handover_error_steps.
   * - R3
     - The lane compares bits before the loop has locked.
     - serious
     - The lane starts in acquisition from the table's codes and opens its compare window at the lock
       indication plus 32 bits. It measures the ring's frequency at the starting codes before the loop runs.
     - Bench lane prints lead_in_bits, bits_compared and start_error_steps, and the project's row
       lane_start_frequency holds the start within one fine step at tt, ss and ff. make lane-delay runs the
       typical lane with the far end's data 0, 0.25, 0.5 and 0.75 UI late, each at +300 and -300 ppm, from one
       training (design notes 4.1): 0 errors in 288 to 296 bits each.
   * - R4
     - The twisted ring can rest latched in its common-mode state.
     - serious
     - Start device in ring.sp pulls stage 1 apart while en is low. No bench sets ring initial conditions.
     - Bench ring_start at bands 0 and 31 and fine codes 0 and 127, from the operating point and from a
       supply ramp, at tt, ss and ff and at -40 and 125 C (rows ring_start_time and ring_start_pass), and once
       at each crossed corner (design notes 4.3).
   * - R5
     - DC-coupled pairs have no headroom at a pad common mode of 1.74 V.
     - serious
     - Both pairs coupled by kit capacitors and biased from replicas in rx_bias.
     - Bench amp at tt, ss and ff and at -40 and 125 C. The pad common mode and a DC sign do not reach the
       coupled gates, so the bench solves one operating point and takes the headroom over a +-150 mV pad swing
       in 7 UI runs (row amp_headroom, at least 50 mV), with the gains and the output offset from the buffer's
       trip point (row amp_cm_offset). Once at each crossed corner (design notes 4.3).
   * - R6
     - The coupling capacitors start charged to the first bit.
     - serious
     - The bench driver starts balanced (3 mA and 3 mA) through the operating point.
     - Every lane deck starts the drivers balanced, and the lane prints the differential at the amplifier
       gates at the first compared bit at tt, ss and ff (row amp_gate_offset). Bench amp_step drives a step of
       400 bits and a 31-bit PRBS run and compares the baseline shift at the gates with the model's coupling
       zero at tt, ss and ff (row baseline_agreement, design notes 4.2).
   * - R7
     - Band capacitance on one node skews the quarters.
     - serious
     - One ring_band on each of the eight nodes, all on one code.
     - Bench ring_quad at bands 0, 15 and 31 at tt, ss and ff and at -40 and 125 C (row ring_quad_error), on
       the extracted ring, and once at each crossed corner.
   * - R8
     - Multi-bit values and a stopped clock break the clock-domain crossings.
     - serious
     - Gray-coded counts, request and acknowledge snapshots, asynchronous assert and synchronous release of reset.
     - tests/rtl/tb_reset.sv holds ck312, ck156 and ck78 still during reset of the whole rx_logic.
       tests/rtl/tb_crossings.sv and every case of the logic bench run on model/rx_sync_random.sv, which delays
       each bit's capture by a seeded zero or one cycle.
   * - R9
     - A reference that no band reaches is not flagged.
     - serious
     - A final count check sets the time-out flag. Lock never comes from vote balance alone.
     - The logic bench's unreachable cases (1.1 x the top band, 0.9 x the bottom band, 400 ppm past each end)
       print unreachable_timeout_flag, held by the row logic_unreachable_timeout.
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
     - rx_freq_detect counts ck312 in the ck312 domain in a carry-save counter and hands the count to
       refclk by request and acknowledge, with no captured divider levels. The model carries the divider's and
       the clock tree's delays.
     - tests/rtl/tb_freq_detect.sv sweeps the reference's phase at counts that end on powers of two. The logic bench
       repeats it at eight reference phases across a ck312 period on the model.
   * - S2
     - After lock at −40 C a die warming to 125 C can run the fine code to an end, and nothing restarts the
       search.
     - serious
     - In tracking, the sequencer clears lock and reruns the search when the fine code reaches an end or the
       count leaves its tolerance.
     - The logic bench's drift case warms the model's ring from -40 to 125 C after lock and requires lock again.
   * - S3
     - A 1 MHz coupling corner lets baseline wander on PRBS31 close the eye, which PRBS7 never shows.
     - serious
     - The coupling corner is 79 kHz at the typical corner and 62 kHz at the slow one. The error-rate estimate
       on PRBS31 statistics with wander belongs to the model.
     - Bench amp prints corner_hz, held below 1 MHz by its own row. Bench model's error-rate run trains on PRBS7
       and then tracks random data with the corner's measured coupling zero, and prints baseline_sigma_uv.
   * - S4
     - A lane of about 450 bits waits for a lock indication from the count and checker that comes thousands of
       bits later.
     - serious
     - The acquisition length is a register (LOOP.acq_length). The transistor lane runs 12 ck156 cycles (96 UI;
       25 before D3) and takes the loop's tracking output as its lock indication. The sequencer's own lock, from the count and
       the checker, is checked on the model.
     - Bench lane prints tracking_ns, lead_in_bits and bits_compared.

3. Review of the First Lane
===========================

The landed first lane was read by one reviewer who had no part in it. Each finding below gives the failing case,
its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The eye height at the sampler inputs measures the buffer's clipping, so a pad eye of 11 mV would meet it.
     - serious
     - The locked row stays. The lane also measures the eye at the pads and the amplifier outputs, and the model
       gives a voltage margin referred to the pads.
     - The lane prints pad_eye_mv and amp_eye_mv, and the project row pad_eye_height holds the pad eye. Bench
       model prints margin_mv and its eyes at the pads, the amplifier outputs and the sampler inputs.
   * - L2
     - The aggressors switch in step with the victim, so crosstalk never reaches the sampling instant.
     - serious
     - The model sweeps the aggressors' phase and takes the worst. The CI lanes keep the aligned phase, which is
       the worst for the locked width row.
     - The model's error-rate run sweeps eight phases. make lane-phase ran the slow-corner lane at 0,
       0.25, 0.5 and 0.75 UI, each without error in 296 bits (design notes, section 3.1).
   * - L3
     - The band switches take their gate drive from the logic supply.
     - serious
     - The band bits are restored onto vdd inside the ring, with a switch gate drive that holds at the top of the
       ring's swing.
     - The ring bench's logic-supply run at vdd_logic = vdd +- 5%, held by a project row.
   * - L4
     - The deserialiser's outputs are dynamic and unloaded in the lane.
     - serious
     - Static latches on every q, loaded by the logic's flop input and 15 fF of route in the lane and the
       deserialiser bench.
     - Bench deser at the typical corner with the loaded outputs, and every lane.
   * - L5
     - The band capacitor unit cannot be drawn by the kit's generator.
     - serious
     - A band bank of drawable MIM units, and every capacitor in cells/ within its generator's range (rx_amp's
       coupling capacitors are two 22 um units each).
     - The ring rows at every corner and both temperature ends on the new bank.
   * - L6
     - The co-simulated loop loses step with ngspice.
     - serious
     - The loop runs in XSPICE's own digital models, written from the RTL by Yosys at run time, which ngspice
       rolls back with its steps. Every lane fails on any desynchronisation message.
     - The slow-corner lane with the victim's tail at 1.5 mA runs to its end. make lane-tail lowered the
       tail until PRBS7 failed: 0.094 mA ran without error in 296 bits with a pad eye of 3.5 mV, and 0.047 mA
       failed (design notes, section 3.2).

4. Review of the Logic and Model Plan
=====================================

The logic, model and register sections of the plan were read by one fresh reviewer. Each finding below gives the
failing case, its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A binary fine search with short windows cannot undo a wrong early decision.
     - serious
     - The fine code comes from a line through counts at codes 16 and 112, corrected once from a final-window
       count by the measured step.
     - The logic bench puts the target at and a few codes either side of every decision point, at +-300 ppm.
   * - P2
     - The ck312 domain stays unknown when the ring does not start.
     - serious
     - Every ring-derived domain takes a reset that asserts asynchronously and releases synchronously.
     - tests/rtl/tb_reset.sv holds ck312, ck156 and ck78 still and fails on any unknown output.
   * - P3
     - A reference just past the range searches for ever without a flag.
     - serious
     - The final check fails at a fine end in an end band, and repeated searches without a lasting lock set the
       flag.
     - The logic bench's cases 400 ppm beyond each end of the range.
   * - P4
     - The CI budget was taken from a short deck.
     - serious
     - The lane runs with KLU and starts from trained codes, without the table and calibration runs.
     - The design notes record each lane's CPU and wall time in the CI run (2.5), and side-by-side runs against
       the first lane's bench: 38% less CPU at tt in an early run, 29.8% less at ss for the present lane, which
       trains its codes on the model. The third asked of every lane is not met (signoff/pending).
   * - P5
     - The band overlap rule accepts banks the search cannot use.
     - serious
     - The band step near the target is at most a third of the fine range, and the search takes the nearer of the
       two bands either side of the target.
     - The ring bench prints the largest band step near the target against the fine range, held by a project
       row.

5. Review of the Complete Lane
==============================

With every row of the specification built, one fresh reviewer read the netlists, benches, logic, model and
documents of revision 4d8c4a5 and the lane waveforms of a clean-clone CI run of it, and ran two short ring_prop
decks on the extracted ring. Each entry gives the failing case in short, the fix and the test or run that covers
it. C1 and C2 are mended in the redrawn ring that comes next; until then they stand on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Stepping fine 63 to 64 and back on the extracted ring leaves the edges 39.5 ps late and 88.5 ps
       (0.11 UI) early within 3.3 ns, because every fine bit has the same small driver and a switched-off
       group's drain floats to vdd and is dumped into vtop when it turns on.
     - serious
     - Not yet mended: thermometer segments for fine[6:4], drivers sized to their loads, off units steered into a
       node at vtop's level, in the redrawn ring.
     - Not yet built: a ring bench stepping fine across 15/16, 31/32, 63/64 and 95/96 both ways at every
       corner, held at 0.02 UI (signoff/pending).
   * - C2
     - The ring moves by about +-3600 ppm for vdd at +-5% (ring_prop at tt, band 15, fine 64), because the
       DAC's units and reference sink are single short devices whose drains see vdd.
     - serious
     - Not yet mended: cascoded DAC units and reference, or vtop from a regulated replica, in the redrawn ring.
     - Not yet built: the ring bench at vdd +-5% at every corner, held at 500 ppm, and a model case with a
       90 mV droop (signoff/pending).
   * - C3
     - The model's proportional step was 1.44 to 1.70 times ring_prop's and its settling 1.2 to 143 ps against
       7.8 to 10.4 ns, and its wander without jitter held the ring's jitter, so no row compared its loop with the
       transistors'.
     - serious
     - The model bench takes every kp's pup and pdn steps, the overshoot and the settling from its own deck at
       the start code. wander_uipp is taken without noise. The model runs a replica of the transistor lane on
       the lane's codes and timeline (design notes 1.54).
     - The lane prints its clock wander against the far end's bit grid over the compared bits and the model's
       over the same schedule, held by lane_wander_agreement. model_wander and model_wander_jitter stay open
       with three recorded attempts (Phase Loop document, section 8.4).
   * - C4
     - The sequencer left tracking when the PRBS checker lost sync, so a lane carrying other data than the
       checker's dropped lock within about 51 ns and ended in the time-out flag.
     - serious
     - The checker decides only the first lock after start; tracking ends only on a count out of tolerance or
       a fine end with no band move left (design notes 1.53).
     - Logic bench case traffic: PRBS7 lock, then 100 us each of random data, idle words and PRBS31 with the
       checker on PRBS7, with its rows. The model's error-rate run tracks random data after PRBS7 training.
   * - C5
     - Benches shared ring tables through a kept folder, and without it CI ran 144 minutes.
     - serious
     - No kept runs: every bench measures what it uses at its own corner. The model's table comes from seven
       measured codes and the ring's law, the ring rows from a band sweep of measured codes (design notes
       1.55).
     - `.ci/run` on a clean clone with nothing kept under build/, its wall and CPU time, and the ss lane run side
       by side with that of revision 4d8c4a5 (design notes 2.5).
   * - m1
     - clk_load modelled four 0.5 um sampler resets where the sampler has 0.8 um.
     - minor
     - clk_load carries the 0.8 um resets.
     - Every ring and lane bench loads the odd phases with it.
   * - m2
     - The flow took q's earliest change as 0.22 ns after the ck156 fall, where the lanes show 164 ps at ff.
     - minor
     - q's input delays follow the lanes, now with the logic's clock roots (m6).
     - The flow bench's hold rows on q (Logic Place and Route document, section 6).
   * - m3
     - The lanes compared bits while the loop still unwound about 1000 ppm.
     - minor
     - As D3 below.
     - As D3 below.
   * - m4
     - Four clk_buf cells drive only dummy loads and each drawn ring node carries 102 to 125 fF of wiring, so
       the ring draws 4.77 mA, three times its budget.
     - minor
     - Not yet mended: the redrawn ring (D5).
     - Not yet built: an energy row at 9.1 pJ/bit (signoff/pending).
   * - m5
     - The buffer's clip level was measured with no sampler on its outputs.
     - minor
     - The limit deck loads the buffer with the samplers.
     - Bench model's limit deck; the clip level moved by less than 0.06%.
   * - m6
     - A clock-tree root on each divided clock delayed ck156 past the ck180 sample at ss, so words loaded late.
     - serious
     - Separate port drivers, and a local ck156 for the deserialiser.
     - Lane word rows with those roots, and the ss_cold lane crossing.

6. Review of the Revised Plan
=============================

The plan's answers to C1 to C5 were read by one fresh reviewer by hand calculation. Each entry gives the failing
case in short, the fix and the test or run that covers it. D2, D5 and D7 belong to the redrawn ring that comes
next and stand on signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - A search started from tracking still waited for PRBS, so a lane that warms after training times out
       near 110 C.
     - serious
     - In tracking a fine code near an end moves the band by one and re-centres fine by the measured band step;
       a search from tracking takes lock from its final count and the loop (design notes 1.53).
     - Logic bench cases slow_ring (the model's ring slowing by 5% over 1 ms under traffic) and
       drift_m40_to_125, with their rows.
   * - D2
     - Binary fine bits decoded inside the DAC bring the carry kick back when they arrive apart.
     - serious
     - Not yet mended: one register bank beside the switches, after the decoder, in the redrawn ring.
     - Not yet built: the kick bench with the fine inputs skewed 0 and +-0.4 ns (signoff/pending).
   * - D3
     - A compare window that waits for the integral path at its tracking threshold makes the lane twice as long.
     - serious
     - The lane corrects the trained fine code from its own start-frequency check before enable, opens its
       window at a fixed ck156 cycle and fails if the loop has not balanced there (design notes 1.57).
     - Bench lane prints window_cycle, the window's votes and time_points, held by lane_time_points (50 000)
       and its 1.5 Gb/s and -20 dB rows; in the lanes of revision cbc4c7d every window opened balanced at cycle
       13 within 39 680 to 48 876 points. `make lane-fine` starts the typical lane one fine code either side of
       its trained code (design notes 1.57).
   * - D4
     - The ring's law taken as period over current misstates the fine axis by nearly two.
     - serious
     - The fine axis is a power of the current fitted at each corner, and the ring rows rest on measured codes
       (design notes 1.55).
     - `make ring-law` against measured codes: worst 0.523, 0.726 and 0.766 fine steps at tt, ss and 125 C, and
       ff and -40 C, 0.012 to 0.029 near the anchor (Ring Oscillator document, section 4.2).
   * - D5
     - A 2.0 mA ring cannot reach 660 MHz at ss and 125 C with today's wiring.
     - serious
     - Not yet mended: a ring of at most 3.0 mA, redrawn.
     - Not yet built (signoff/pending).
   * - D6
     - Lock stays high on a silent line.
     - minor
     - STATUS.voting reports line activity beside lock.
     - Logic bench case still: far end held still for 100 us after lock, STATUS.voting 1, 0, 1.
   * - D7
     - No kp setting gives a tracking step between 920 and 1250 ppm, where the limit cycle holds 0.08 UI at the
       measured loop delay.
     - minor
     - Not yet mended: a tracking step in that range in the redrawn ring's proportional segment.
     - The model's noiseless wander against the lane's, lane_wander_agreement; model_wander stays open
       (signoff/pending).
