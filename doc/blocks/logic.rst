.. ==============================================================================
.. logic.rst  receive lane logic, search, sequence and registers
.. ==============================================================================

==================
Receive Lane Logic
==================

1. Design
=========

The logic trains the lane against the 78.125 MHz reference and closes its phase loop. It runs in four clock
domains. refclk comes from the bench, and ck312, ck156 and ck78 come from the ring's ripple divider. The host
registers, the sequencer, the search and the reference half of the frequency count run on refclk, so a ring that
never starts still ends in the time-out flag and every register stays readable.

A rise of CONTROL.start raises en with the band at start_band and the fine code at 64. A count of four reference
cycles shows that the ring runs. The band search and the fine search then set the ring's codes from counts of
ck312 cycles in windows of 2^n reference cycles. At 8 x refclk such a window holds 4 x 2^n cycles. The fine search
also measures how many fine codes one band step is worth. When the search ends, its band and fine codes are handed
to rx_loop as band_init and fine_init, the loop is released, and the loop drives both codes from then on. A final
count, one final window long, runs while the loop acquires and, for the first lock after start, while the PRBS
checker proves the data. The first lock is asserted when that count lies within the tolerance and the checker has
stayed in sync with no new error for 2^lock_log2 reference cycles. After that the checker only counts errors and
plays no part in lock or tracking, so the lane carries any data. Vote balance plays no part in lock.

In tracking the counts continue back to back. A fine code near an end moves the band by one and re-centres fine by
the measured band step, without leaving tracking (section 7). Lock is cleared and the search runs again only when
a count leaves the tolerance or when the loop's fine code reaches 0 or 127, which happens when no band move is
left. A search started from tracking takes lock from its final count and the loop reaching tracking gain, never
from the checker. A lock that holds for two tracking counts is lasting. When more than CONTROL.repeats searches
have been started without a lasting lock, the time-out flag is set instead. Every step has its own time-out, and
STATUS.timeout_step names the step that set the flag.

Lock is a frequency lock, and it stays high on a line that has stopped. STATUS.voting reports whether the phase
detector votes on live data, so a silent line is seen beside lock (section 7).

2. Modules
==========

The logic is written in synthesisable SystemVerilog, one module a file under rtl/. The modules are listed in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 20 16 64

   * - Module
     - Clock
     - Function
   * - rx_logic
     - all
     - top, resets, crossings and the fine code multiplexer
   * - rx_regs
     - refclk
     - host registers, written on a refclk rise, read combinationally
   * - rx_sequencer
     - refclk
     - bring-up, ring start, hand-over, lock check, tracking and time-outs
   * - rx_band_search
     - refclk
     - band and fine search, count checks against the target
   * - rx_freq_detect
     - refclk, ck312
     - ck312 cycles in a window of 2^n refclk cycles
   * - rx_loop
     - ck156, ck78
     - phase loop, rx_bbpd and rx_loop_filter with their reset synchronisers
   * - rx_bbpd
     - ck156
     - Alexander votes from each half-word
   * - rx_loop_filter
     - ck156, ck78
     - proportional path driving pup and pdn, integral path driving fine, band moves in tracking
   * - rx_deser8to16
     - ck156, ck78
     - half-words of 8 data and 8 edge bits to words of 16 and 16
   * - rx_prbs
     - ck78
     - PRBS7 and PRBS31 generator, self-synchronising checker and error count, needed for the first lock only
   * - rx_snapshot
     - any two
     - bus crossing by request and acknowledge
   * - rx_sync
     - any
     - two-flop synchroniser, used by every crossing and every reset release

The phase loop is described in its own block document (Phase Loop).

3. Ports
========

The ports of rx_logic are listed in the table below. Every signal is active high except rst_n.

.. list-table::
   :header-rows: 1
   :widths: 16 8 12 64

   * - Port
     - Dir
     - Clock
     - Function
   * - refclk
     - in
     -
     - 78.125 MHz reference
   * - rst_n
     - in
     - async
     - reset, asserted low
   * - ck312, ck156, ck78
     - in
     -
     - ring clocks from clk_div
   * - q[15:0]
     - in
     - ck156
     - deserialiser word, data on q[7:0] (q0 earliest), edges on q[15:8]
   * - addr[3:0], wr, wdata[31:0]
     - in
     - refclk
     - host port, a write takes effect on the refclk rise with wr high
   * - rdata[31:0]
     - out
     - refclk
     - register at addr, combinational
   * - en
     - out
     - refclk
     - ring enable
   * - band[4:0]
     - out
     - refclk, ck78
     - search code, then the loop's band (a higher code slows the ring)
   * - fine[6:0]
     - out
     - refclk, ck78
     - search code, then the loop's integral code (a higher code speeds the ring)
   * - pup, pdn, kp[1:0]
     - out
     - ck156
     - proportional segment of the ring DAC
   * - data[15:0]
     - out
     - ck78
     - recovered word, oldest bit in data[0]
   * - lock
     - out
     - refclk
     - lock, as STATUS.lock
   * - timeout
     - out
     - refclk
     - time-out flag, as STATUS.timeout

4. Registers
============

The registers are 32 bits wide. Their fields and reset values are given in the table below. The reset values
train a 1.25 Gb/s lane on a 78.125 MHz reference with CONTROL.start written alone. Unused bits read 0.
WINDOWS.lock_log2 is an optional field beyond the fixed map, and a host that leaves it alone gets the reset value.

.. list-table::
   :header-rows: 1
   :widths: 6 12 14 10 12 46

   * - Addr
     - Register
     - Field
     - Bits
     - Reset
     - Function
   * - 0
     - CONTROL
     - start
     - 0
     - 0
     - a rise starts bring-up, 0 returns to idle with en low
   * -
     -
     - prbs31
     - 1
     - 0
     - checker polynomial, 0 for PRBS7
   * -
     -
     - manual
     - 2
     - 0
     - skip both searches and run at manual_band and manual_fine
   * -
     -
     - manual_band
     - 7:3
     - 16
     -
   * -
     -
     - manual_fine
     - 14:8
     - 64
     -
   * -
     -
     - start_band
     - 19:15
     - 16
     - band from ring enable until the band search sets its first trial band
   * - 1
     - TARGET
     - target
     - 15:0
     - 4096
     - expected ck312 count of a final window
   * -
     -
     - tolerance
     - 27:16
     - 8
     - largest accepted abs(count - target), in final-window counts
   * - 2
     - WINDOWS
     - band_log2
     - 3:0
     - 6
     - band windows of 2^n refclk cycles
   * -
     -
     - fine_log2
     - 7:4
     - 8
     - fine slope windows
   * -
     -
     - final_log2
     - 11:8
     - 10
     - correction, final and tracking windows
   * -
     -
     - repeats
     - 15:12
     - 3
     - searches without a lasting lock before the flag
   * -
     -
     - lock_log2
     - 19:16
     - 8
     - lock-detect span of 2^n refclk cycles
   * - 3
     - LOOP
     - acq_length
     - 11:0
     - 625
     - acquisition in ck156 cycles (4 us)
   * -
     -
     - kp_acq
     - 13:12
     - 3
     - proportional gain in acquisition
   * -
     -
     - kp_track
     - 15:14
     - 1
     - proportional gain in tracking
   * -
     -
     - threshold_acq
     - 23:16
     - 8
     - net votes a fine step in acquisition (0 acts as 1)
   * -
     -
     - threshold_track
     - 31:24
     - 32
     - net votes a fine step in tracking (0 acts as 1)
   * - 4
     - TIMEOUTS
     - ring_start
     - 7:0
     - 4
     - units of 16 refclk cycles, from en to a completed count
   * -
     -
     - step
     - 19:8
     - 80
     - from the start of one count window to the start of the next
   * -
     -
     - lock
     - 31:20
     - 128
     - from the hand-over to lock
   * - 5
     - STATUS
     - state
     - 3:0
     - 0
     - sequencer state, in the next table
   * -
     -
     - lock, timeout
     - 4, 5
     - 0
     -
   * -
     -
     - timeout_step
     - 8:6
     - 0
     - 1 ring start, 2 band search, 3 fine search, 4 final check, 5 lock or tracking, 6 repeated searches
   * -
     -
     - band, fine
     - 13:9, 20:14
     - 16, 64
     - codes at the ring
   * -
     -
     - searches
     - 24:21
     - 0
     - searches started since start, held at 15
   * -
     -
     - tracking
     - 25
     - 0
     - loop in tracking gain
   * -
     -
     - voting
     - 26
     - 0
     - line active, set or cleared at the end of each window of 1024 words (section 7)
   * - 6
     - COUNT
     - count
     - 15:0
     - 0
     - last count, in counts of its own window, held at 65535
   * -
     -
     - log2
     - 19:16
     - 0
     - that window's log2
   * -
     -
     - band_step
     - 26:20
     - 0
     - fine codes worth one band step, from the last search (0 in manual mode)
   * - 7
     - ERRORS
     - errors
     - 15:0
     - 0
     - PRBS bit errors since the last hand-over, saturating
   * -
     -
     - in_sync
     - 16
     - 0
     - checker in sync

A shorter window's target is target >> (final_log2 - n), so band_log2 and fine_log2 must not exceed final_log2.
TIMEOUTS.step must cover the final window with its settling, handshake and division, 1024 + about 40 refclk cycles
at the reset values, against the 1280 set. A time-out register of 0 expires at once. The values of STATUS.state are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 10 22 68

   * - State
     - Name
     - Activity
   * - 0
     - idle
     - en low, band at start_band, fine at 64
   * - 1
     - ring start
     - en high, four-cycle counts until one completes
   * - 2
     - restart
     - en low for 16 refclk cycles after the first ring-start time-out
   * - 3
     - band search
     - also shown while manual codes settle
   * - 4
     - fine search
     -
   * - 5
     - acquisition
     - loop released at the search's codes, final count running
   * - 6
     - lock check
     - loop in tracking gain, lock-detect span running for the first lock after start
   * - 7
     - tracking
     - lock asserted, counts back to back, band moved by the loop
   * - 8
     - stopped
     - time-out flag set, loop held, codes held, until start is written 0 (the flag stays set until the next
       start)
   * - 9
     - relaunch
     - waits for the loop to stop before a new search

5. Frequency Count
==================

rx_freq_detect counts ck312 cycles against refclk with no captured divider levels. On refclk a gate is held high
for exactly 2^n cycles. The gate crosses into ck312 through rx_sync, and the first ck312 rise that sees it loads 1
into the counter, after which each rise with the gate high adds 1. The counter is a carry-save counter of 18 bits:
each bit has its own registered carry, the count is the sum bits plus the carries, and each rise moves every carry
one bit up, so no ck312 path holds more than an exclusive or and the load. The gate is the request of a four-phase
handshake whose acknowledge is the count enable, delayed 19 ck312 rises so that the last carry has reached the top
bit and the sum bits alone are the count. Once refclk has seen the acknowledge rise and fall, it reads the 18-bit
count, which is then held still. A window can be cancelled; the flush waits 16 refclk cycles, long enough for an
acknowledge still on its way at the count bench's slowest ring, and the next window waits until it has fallen.

Both ends of a window pass through the same synchroniser, so the count error is less than one count from the
quantisation of the two ends. A metastable capture that settles a cycle late at one end adds at most one more, so
the error is always less than two counts. The count is not affected by where the counter's stages wrap.

6. Search
=========

The search runs on refclk in rx_band_search and takes its counts from rx_freq_detect. Each code change is followed
by 8 refclk cycles of settling before the next window. The band search works at fine 64. It tries the five band
bits from the top, and a count above the target keeps the trial bit because a higher band slows the ring. At the
end, the highest band counted fast and the lowest band counted slow bracket the target, and the one whose count
is nearer the target is taken. Band 0 is counted only when every trial was slow.

The fine search counts the chosen band at fine codes 16 and 112 in fine windows. The slope of the line through the
two counts is the measured step. The next band up (band 30 when the chosen band is 31) is then counted at fine 112
in a fine window, and the distance between the two counts at 112, scaled by the 96 codes between 16 and 112 over
the slope, is the band step in fine codes, which the loop takes for its band moves (section 7). The divider of the
correction rounds it, and COUNT.band_step shows it. The first fine code is read off the line from the count
nearer the target. One count in the final window at that code gives the error, and the code is corrected by the error divided by the
measured step, rounded to the nearest code. The final count under the loop confirms the result. The search fails
at once when its last code is 0 or 127 in band 0 or 31, because the target may then lie beyond the range while
still inside the tolerance.

The search is redundant in the sense that no early decision needs full resolution. The arithmetic is given in the
table below for the reset values, a 625 MHz ring and a fine step of 560 ppm (0.35 MHz). One count of a 2^n window
is 1 / (4 x 2^n) of the frequency.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 48

   * - Decision
     - Window
     - One count
     - Error after the decision
   * - band pick
     - 2^6
     - 3906 ppm, 2.44 MHz
     - at most half a band step plus 2 counts from the target at fine 64, so 12.3 MHz for a band step of a third
       of the 44.5 MHz fine range, inside the 22 MHz that fine reaches either side of 64
   * - fine slope
     - 2^8
     - 977 ppm, 1.74 steps
     - 96 steps give 55 counts, so the measured step is within 7%
   * - band step
     - 2^8
     - 1.74 steps
     - the distance of two counts, within 2 counts (3.5 codes) whatever the step, and within 4 counts (7 codes)
       where window ends settle late in metastable captures; 16 codes near 625 MHz at tt
   * - first fine code
     - 2^8
     - 1.74 steps
     - 2 counts (3.5 steps) plus 7% of at most 48 codes (3.4 steps), about 7 steps
   * - correction
     - 2^10
     - 244 ppm, 0.44 steps
     - 2 counts (0.87 steps), 7% of a 7-step move (0.5 steps) and rounding (0.5 steps), about 1.9 steps at
       worst and under 1 step with one count of error
   * - final count
     - 2^10
     - 0.44 steps
     - within 8 counts (1950 ppm, 3.5 steps), measured under the loop

A wrong band decision can only be taken at a trial whose count lies within two counts of the target, so the
bracketing pair still holds the target. A wrong first fine code is undone by the correction, which needs only the
measured step, and the correction itself is checked by the final count. The final window's count is below half a
fine step, as the last decision requires.

7. Tracking
===========

In tracking, rx_loop_filter moves the band itself. When the integral code reaches 119 and the band is above 0, the
band falls by one and fine falls by the measured band step. When fine reaches 8 and the band is below 31, the band
rises by one and fine rises by the step. Both codes change on one ck78 edge, so the ring's frequency moves only by
the step's error and the skew between the two codes' drivers. The step's error is a few codes (section 6), more
than the tracking gain holds, so for 64 ck78 cycles (0.8 us) after a move the loop runs at kp_acq and
threshold_acq and makes no further move. A step below 4 or above 96 codes is taken as not measured, and fine then
runs on to its end, where the sequencer searches again. Manual mode gives a step of 0.

The move was checked on the model at the design values (tests/cases/model_typical, logic bench case slow_ring,
section 11): the ring slowed by 5% over 1 ms under traffic, the band moved three times with a measured step of 19
codes against about 16, lock held and every data decision was right. In runs by hand on a copy of the logic with
the measured step offset by a fixed amount, the same case made no decision error from -6 to +8 codes of offset.
At -8 codes it slipped bits with lock held. With the tracking gains kept after a move it slipped bits at -4.

The line activity (STATUS.voting) is formed in rx_logic over windows of 1024 words (13.1 us at 625 MHz). A word
contradicts when an edge sample differs from the two equal data bits either side of it, which live data only
gives where a bit is in error. At the end of each window the bit is set when the phase detector voted in the
window and fewer than 32 of its words contradicted, and cleared otherwise, so it follows the line within two
windows. The vote alone does not show a stopped far end, because the line still carries its neighbours'
crosstalk and the samplers, each at its own offset, toggle and vote. In a run by hand on the model at the design
values, with the words counted in its top level, 88% of the words voted and 84% contradicted on a still line,
where PRBS7, random data and idle words gave no contradicting word in 3900 words each. A still line on which the two data samplers settle to opposite values reads as alternating
data with no contradiction and shows as active. The model's offsets give no such case.

Lock is not cleared on a silent line. The count stays within its tolerance while the loop holds its codes, and the
loop takes the data again when it returns.

8. Sequence
===========

rx_sequencer steps through the states of section 4. Its time-outs and the codes they leave in
STATUS.timeout_step are listed in the table below. Each sets the flag and stops the sequence, except the first
ring-start time-out.

.. list-table::
   :header-rows: 1
   :widths: 28 24 48

   * - Time-out or failure
     - Step
     - Condition
   * - ring start
     - 1 (second time)
     - no four-cycle count completed within TIMEOUTS.ring_start. The first time en is pulled low for 16 refclk
       cycles and raised again.
   * - search step
     - 2 or 3
     - a window not completed within TIMEOUTS.step of the previous window's start
   * - final check
     - 4
     - the search ends at a fine end in an end band, the final count is outside the tolerance, or it does not
       complete within TIMEOUTS.step
   * - lock
     - 5
     - no lock within TIMEOUTS.lock of the hand-over, or a tracking count not completed within TIMEOUTS.step
   * - repeated searches
     - 6
     - a new search is needed after CONTROL.repeats searches without a lasting lock

In manual mode the ring goes to manual_band and manual_fine after the ring start, and acquisition, the final count,
the lock check and tracking follow as after a search. A search rerun in tracking returns to the manual codes, and
the band never moves.

Only the first lock after a rise of CONTROL.start waits for the checker's clean span. A search started from
tracking locks when its final count passes and the loop has reached tracking gain, whatever the data.

At the hand-over the sequencer raises run, which travels to ck156 with band_init, fine_init and band_step in one
snapshot, so the loop starts from the search's codes. The band and fine outputs switch to the loop's codes only
after the loop is seen running, when both pairs are equal. A search rerun waits until the loop is seen stopped, so the next acquisition never
reads a stale loop status. The PRBS error count is cleared at each hand-over.

9. Lock Time
============

The lock time is budgeted in the table below for the reset values on a 78.125 MHz reference. Each window adds
8 refclk cycles of settling and about 9 of handshake, most of it the count's 19-rise acknowledge. Acquisition
(625 ck156 cycles, 4.0 us) and the lock-detect span (256 refclk cycles, 3.3 us) both run inside the final
count's window.

.. list-table::
   :header-rows: 1
   :widths: 40 36 24

   * - Step
     - refclk cycles
     - Time
   * - ring start
     - 4 + 8 + handshake
     - 0.3 us
   * - band search
     - 5 x (64 + 17), 6 x when band 0 is counted
     - 5.4 us (6.5 us)
   * - fine search, band step and correction
     - 3 x (256 + 17) + 1024 + 17 + three divisions
     - 24.5 us
   * - final count, acquisition and lock detection
     - 1024 + 13
     - 13.3 us
   * - total from the start write
     -
     - 43.5 us (44.5 us)

The total is 43.5 us against the 60 us of the specification and the 45 us aimed at in the plan, which gave 4 us to
acquisition and 6 us to lock detection in sequence. Lock detection is shorter here because the lock-detect span is
3.3 us and runs within the final count. The band step's count adds 3.7 us. Lock comes later than this only when
the checker loses sync after the acquisition or a count fails. The search testbench (tb_search) measured 43.5 us
with the default registers on its behavioural ring.

10. Crossings and Resets
========================

Every crossing uses rx_sync, so a testbench can replace it with a model that takes a random extra capture cycle.
No multi-bit value passes through rx_sync on its own. The crossings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 40 32

   * - From
     - To
     - Signals
     - Method
   * - refclk
     - ck312
     - count gate
     - rx_sync, one bit
   * - ck312
     - refclk
     - acknowledge, then the 18-bit count
     - rx_sync on the acknowledge, the count read while the handshake holds it
   * - refclk
     - ck156
     - run, band_init, fine_init, band_step, acq_length, kp_acq, kp_track, thresholds, prbs31
     - rx_snapshot
   * - ck156
     - ck78
     - votes, tracking, settings, half-words
     - related clocks of one ripple divider, timed together
   * - ck78
     - refclk
     - loop running, tracking, fine at an end, line activity, band, fine, in sync, error count
     - rx_snapshot

The error count can move by up to 16 in a word and the loop's codes jump when they load or the band moves, so none
of them is a Gray count and all cross by snapshot. rx_snapshot holds its word until the target's acknowledge has returned,
so the word is still for at least two target cycles before it is captured. While the ring is stopped, refclk keeps
the last status word that crossed.

rst_n resets refclk's domain through rx_sync. The ring domains take rst_n and en together, asserted at once and
released by rx_sync on each ring clock, so with the ring stopped every ring register holds its reset value. rx_loop
is reset by run through a ck156 flop of its own and releases through its own rx_sync stages. During reset the
outputs are en = 0, band = 16, fine = 64, pup = pdn = 0, kp = 3, data = 0, lock = 0 and timeout = 0.

For timing, ck312, ck156 and ck78 are clocks generated from the ring, and refclk is asynchronous to them. The
first flop of each rx_sync, the snapshot words and the count word are asynchronous paths, each to be held within one
period of its target clock.

11. Results
===========

The testbenches under tests/rtl run in Icarus (bench logic, `make -f mk/rtl.mk rtl-test`), and tests/test_rtl.py
runs them with one planted bug each, Verilator lint and Yosys synthesis. All results are RTL simulation with zero
delay. The results are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Testbench or run
     - Cases
     - Result
   * - tb_freq_detect
     - ring at 8 x refclk x (1 +- 560 ppm), reference phase swept over a ck312 period at counts that end on
       powers of two, where a carry runs through many bits, windows 2^0 to 2^15, cancel, stopped ring
     - 4098 and 4094 against 4096 in 2^10, every error below 1 count
   * - tb_crossings
     - rx_sync model with a random extra capture cycle (seed 20251), snapshots across 63 to 64, 0x7F to 0x80
       and 0x7FFF to 0x8000, counts at +-560 ppm
     - worst count error 1.29 counts, no snapshot word torn or unsteady, binary crossing misread by the model
   * - tb_prbs
     - both polynomials, sync, single and multiple errors, loss of sync, wrong polynomial, stuck data,
       saturation
     - every error counted once
   * - tb_regs
     - reset values, writes, masks, read-only registers, field positions
     - as in section 4
   * - tb_search
     - rx_logic on a behavioural ring, reset values, seven offsets with short windows, PRBS31, manual, a count
       jump, fine at an end, repeats, references 400 ppm and 10% beyond the range, dead and stopping rings
     - lock in 43.5 us, hand-over 0.14 fine steps (0.34 to 1.74 with 2^8 final windows)
   * - tb_track
     - rx_logic on a behavioural ring whose sampling phase follows the ring against the far end's rate: PRBS7
       lock, then random data and idle words, a ring slowing by 30 MHz, a still line with and without
       crosstalk blips, a count out of tolerance on random data, a first lock tried on random data
     - band step 39 codes against 38.3, lock held in tracking on every kind of data, one band move with the
       phase within 0.071 UI, relock on random data in 43.3 us, first lock on random data ends in the lock
       time-out
   * - tb_reset
     - rx_loop and rx_logic with every clock, the ring clocks only, or none running
     - reset_unknown_outputs = 0
   * - lint
     - verilator --lint-only -Wall on rx_logic
     - clean
   * - synthesis
     - Yosys read_slang, sky130_fd_sc_hd tt 1.80 V
     - 1114 flip-flops, 65774 um2

The logic bench (``signoff sim signoff/hakro_rx.toml logic --corner tt``) also closes the logic around the
real-number model at the design values, with every rx_sync replaced by a model that adds a random capture cycle.
Its cases for tracking on any data lock on PRBS7 at +300 ppm and keep the checker on PRBS7. Their figures from the
run of revision da4e238 are listed in the table below, and all 340 cases of the bench passed.

.. list-table::
   :header-rows: 1
   :widths: 34 36 30

   * - Case
     - Conditions
     - Result
   * - traffic
     - 100 us each of random data, idle words (0x00FF) and PRBS31
     - lock held, no outage, loop running, no time-out, no decision error
   * - slow_ring
     - ring slowed by 5% over 1 ms, the far end changing between those three every 100 us
     - three band moves, lock held, no outage, no search, no decision error, sampling phase over a span of
       0.253 UI
   * - still
     - far end held still for 100 us, its neighbours still sending, then PRBS7 again
     - STATUS.voting 1, 0 while still, 1 again; lock held, no time-out, no decision error once the data is back
   * - drift_m40_to_125
     - die warmed from -40 to 125 C over 1 ms
     - 13 band moves, lock never lost, one search

The lock time and hand-over error on the real-number model, at each corner and at +-300 ppm, belong to the model's
bench. The logic's timing at the slow and fast corners is given in the Logic Place and Route document.

