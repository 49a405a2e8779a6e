.. ==============================================================================
.. logic_flow.rst  receive lane logic through the stock OpenROAD flow
.. ==============================================================================

======================
Logic Place and Route
======================

1. Design
=========

The logic (rx_logic, ``rtl/*.sv``) is taken from RTL to a routed layout on sky130hd by the kit's stock
OpenROAD flow scripts, unchanged, in one run. ``make flow`` (mk/flow.mk) calls the flow's own makefile with
flow/config.mk and flow/constraint.sdc and keeps every work folder under build/flow. Synthesis reads the
SystemVerilog through the flow's slang front end. The flow repairs and times the design at the slow and the fast
corner together, and a hook after its final report (flow/corner_timing.tcl) writes the worst path of each
corner and check on the routed design with its extracted parasitics.

The sign-off bench ``flow`` runs ``make -s -f mk/flow.mk flow-bench``, which empties the design's work folders,
runs the flow and prints the figures that flow/figures.py reads from the flow's own reports. A missing report,
an unreadable slack line or a failed flow stops the bench with an error.

.. figure:: ../img/logic_routed.png
   :width: 60%

   The routed logic, metal and local interconnect only, from the run of section 6. Made by
   ``make flow-image`` from build/flow/results/sky130hd/rx_logic/base/6_final.gds.

2. Flow Settings
================

The settings of flow/config.mk are listed in the table below. Everything else is the platform's default.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Setting
     - Value
     - Reason
   * - CORNERS
     - slow fast
     - ss_100C_1v60 and ff_n40C_1v95 Liberty of the kit, repaired and timed together
   * - SYNTH_HDL_FRONTEND
     - slang
     - the RTL is SystemVerilog
   * - LIB_FILES (synthesis only)
     - ss_100C_1v60
     - abc maps against the corner where the paths are long
   * - SYNTH_ARGS, ADDER_MAP_FILE
     - -noabc, empty
     - the platform's adder cells and the stock abc pass give slow ripple chains
   * - DONT_USE_CELLS (added)
     - maj3, xor3, xnor3, mux4
     - 0.7 to 1.2 ns each at the slow corner
   * - CORE_UTILIZATION, CORE_ASPECT_RATIO, CORE_MARGIN
     - 35 %, 1, 4 um
     - a small square die that routes quickly
   * - PLACE_DENSITY
     - 0.45
     - the cells spread over the whole core, which eases detailed routing
   * - CELL_PAD_IN_SITES_DETAIL_PLACEMENT
     - 1 site
     - no cells abut, so pin access has no rows of cells to solve together
   * - FASTROUTE_TCL
     - flow/fastroute.tcl
     - met1 keeps 40 % of its tracks in global routing, every other layer the platform's 80 %
   * - SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN
     - 0.15 ns, 0.10 ns
     - repair beyond zero, so that routing keeps the slack (at 0.05 ns the vote tree missed by 0.025 ns)
   * - TNS_END_PERCENT
     - 100
     - every failing endpoint is repaired
   * - OR_SEED, NUM_CORES
     - 1, 4
     - a fixed seed, and four threads for placement and routing
   * - POST_FINAL_REPORT_TCL
     - flow/corner_timing.tcl
     - worst path of each corner and check

3. Clocks
=========

The datapath clocks follow the band during the search, so every clock is timed at the extracted ring's
fastest band at ff and -40 C, 979.85 MHz (ring bench, band_high_mhz, ``signoff sim signoff/hakro_ring.toml ring
--corner ff`` on the extracted ring with the high-Vt clk_buf input; 979.69 MHz in the CI runs of revisions
6139bb9 and 3be6a07, so the clocks are 0.02% faster than those runs' ring), at both
corners. The ripple divider gives ck312, ck156 and ck78 from the ring's 0 degree phase, each stage toggling on
the rise of the one before, so ck156 and ck78 are generated clocks of ck312 and are timed with it. Their source
latencies are the delays between the ports in the lanes at ff and ss (schematic divider, extracted ring), with each
port loaded by the logic's clock-tree root and its route as the datasheet specifies, so they span both corners. The
clocks are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 16 16 54

   * - Clock
     - Period
     - Source latency
     - Source
   * - ck312
     - 2.041 ns
     - 0
     - ring / 2, 489.9 MHz
   * - ck156
     - 4.082 ns
     - 0.111 to 0.201 ns
     - ck312 / 2, one divider stage (ff 111 ps, ss 201 ps)
   * - ck78
     - 8.164 ns
     - 0.269 to 0.464 ns
     - ck156 / 2, one more stage (ff 158 ps, ss 263 ps)
   * - refclk
     - 12.8 ns
     - 0
     - the bench's 78.125 MHz reference, asynchronous to the ring

4. Constraints
==============

The constraints of flow/constraint.sdc are listed in the table below. Every delay of a port counts from the clock
at the port, before the logic's own clock tree.

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - Ports or paths
     - Constraint
     - Reason
   * - q[15:0]
     - input delay 0.03 (min) to 0.40 ns (max) after the ck156 fall
     - the deserialiser's output latches, so hold is checked on q to pup and pdn. With the logic's clock-tree
       root and route on each divided clock, the lanes' q changes 72 ps (ff) to 288 ps (ss, -40 C) after the
       fall at the port (q_fall_earliest_ns, q_fall_latest_ns). 40 ps are kept below the earliest for the
       bridges, which place each crossing up to one time step late, and for mismatch among the latches, which
       no lane simulates. The largest covers a port with no route, which falls earlier
   * - the phase loop's paths: q to the ck156 fall registers, pup and pdn to their sum and activity on the
       rise, the ck78 accumulator, fine code and band moves, and the pup, pdn and kp ports
     - the time that a 660 MHz ring gives each: one ck156 period (6.06 ns), half of it, one ck78 period
       (12.12 ns), and half a ck156 cycle before the inverters' half
     - the loop (rx_loop) is held in reset until the search has ended and runs only on the trained codes, with
       the ring at 625 MHz +-300 ppm; it has lost the data long before the ring leaves the specification's band
       cover of 590 to 660 MHz, so its paths are timed at the cover's top; hold stays at the fastest band
   * - addr, wr, wdata and rdata, lock, timeout
     - 4.27 ns (a third of refclk) outside at each end
     - a register read runs combinationally from addr to rdata
   * - rst_n
     - max delay 2.041 ns, no hold check
     - asserts at once and is released by rx_sync in each domain
   * - refclk to and from ck312, ck156 and ck78
     - max delay of one target period, clock latency ignored, no hold check
     - every crossing passes rx_sync, a request and acknowledge snapshot or the handshake of the count
   * - pup, pdn
     - output delay half a ck156 cycle after the fall
     - the other half is left for the kit inverters in front of the ring's DAC
   * - kp[1:0]
     - output delay half a ck156 cycle
     - the proportional gain, as pup and pdn
   * - fine[6:0], band[4:0]
     - settle within one ck78 cycle
     - the integral code moves at most once a ck78 cycle, and the loop moves band with it in tracking
   * - en, band[4:0]
     - output delay half a refclk cycle
     - the search waits eight refclk cycles before each count
   * - pup, pdn, kp, fine, en, band
     - no hold check
     - the ring's DAC holds no register
   * - data[15:0]
     - output delay half a ck78 cycle
     - the word to the host
   * - every output, every input
     - 10 fF load, 150 ps edges
     - the loads and edges of the loop's own benches
   * - all paths
     - set_timing_derate -early 0.95 -late 1.05
     - the 5 % derate of the sign-off timing

5. Changes to the Logic for Timing
==================================

The first runs left paths that no repair could close at the fastest band at the slow corner. Each was removed
by the RTL change in the table below, and every Icarus testbench of the logic passes after it.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Module
     - Path
     - Change
   * - rx_bbpd
     - boundary bits on the ck156 rise into the vote tree, half a cycle before pup and pdn, and two running
       counts compared at the end
     - the boundary bits are taken on the ck156 fall, so the whole tree runs from fall to fall; the late and
       the early votes are each counted by a tree of full adders and the two counts compared, with the
       boundary slot entering at the third level (formally equal to the earlier signed sum, Yosys equiv_simple
       and equiv_induct)
   * - rx_loop_filter
     - pup and pdn on the fall into the ck78 accumulator, half a ck156 cycle
     - the two votes are summed on the ck156 rise and taken into a ck78 register, with the threshold
   * - rx_loop_filter
     - acq_count plus one compared with acq_length
     - acq_count starts at 1, and tracking starts where it equals acq_length (or at once for 0), since
       acq_length holds still while the loop runs
   * - rx_logic, rx_prbs
     - prbs31 from ck156, the expected word and a running popcount into the error count
     - prbs31 is retimed to ck78, the next expected word is registered, and the popcount is a balanced tree
   * - rx_freq_detect
     - 6 and 8 bit stages of the ck312 counter, and the load decoded from the synchroniser
     - a carry-save counter, each bit with its own registered carry, and registered load and count enables, so
       the acknowledge waits 19 rises and the flush 16 refclk cycles
   * - rx_band_search
     - window targets, the fine estimate and the divider's variable shift
     - targets and long slope registered, the estimate spread over two more states, the divisor shifted in place
   * - rx_loop_filter
     - the band step from the settings snapshot (ck156) into the band move's arithmetic on ck78, half a ck78
       cycle at the fastest band (-2.02 ns after clock tree synthesis), and the move's settling flag (ck78)
       into kp (-1.00 ns)
     - the band step and tracking are retimed to ck78 registers before the move, and kp leaves a ck156
       register of its own (track_gain) that rises with tracking and falls while a move settles

6. Results
==========

The flow meets every row. The run with the settings of section 2 and the constraints of section 4, from an empty
work folder on four threads (``make -f mk/flow.mk flow`` with SETUP_SLACK_MARGIN given as 0.15 on the command
line, before it was set in flow/config.mk), gave the figures below after routing with extracted parasitics
(flow/figures.py on its reports). The logic is that of revision da4e238. The run took 535 s of wall time beside
another flow run on the machine (section 7). The flow bench in the CI run of revision 613d623, with the margin in
flow/config.mk, gave the same figures.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Value
     - Row
   * - flow.setup_slack_slow_ns
     - 0.0726
     - at least 0
   * - flow.hold_slack_slow_ns
     - 0.1563
     - at least 0
   * - flow.setup_slack_fast_ns
     - 1.2708
     - at least 0
   * - flow.hold_slack_fast_ns
     - 0.0802
     - at least 0
   * - flow.route_violations
     - 0
     - at most 0
   * - q to the ck156 fall registers, hold slack, slow and fast
     - 0.462, 0.115
     -

The worst setup path at the slow corner runs from the settings snapshot (target_data) into the loop filter's
step_known register on ck312 (0.073 ns). Next come the proportional gain from track_gain to the kp[1] port
(0.087 ns), the register read (0.266 ns) and the ring count (0.401 ns). The hold repair put a delay gate of
1.03 ns and a 0.48 ns input buffer (slow corner) on q[7] in front of the vote tree's boundary register.

Earlier runs, on the logic before the ring count became a carry-save counter, missed setup at the slow
corner. Four of them ended global routing with the worst setup slack in the table below (the flow's own repair
log, ``5_1_grt.log``); the first, with placement density 0.55 and the platform's routing capacities, ran to the
end and gave -0.098 ns on the ring count's bit 1, as did the CI run of revision 6139bb9.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Settings
     - Worst setup slack, slow (ns)
     - Endpoint
   * - placement density 0.55
     - -0.111
     - loop.filter.pup
   * - setup repair margin 0.15 ns
     - -0.083
     - prbs.errors[14]
   * - placement density 0.65
     - -0.096
     - loop.filter.pup
   * - setup repair margin 0.30 ns
     - -0.082
     - loop.filter.pdn

The slack after global routing is an estimate that the extracted parasitics move both ways: in the run of
revision 6139bb9 the vote tree went from -0.111 ns to 0.17 ns, and the ring count, which global routing did not
flag, ended at -0.098 ns. The ring count's lowest bits took the count enable from a register that Yosys had
merged with the gate's last value and that fed eight loads through a repair buffer, then a nand, an exclusive
or and the load: 0.91 ns from the clock to q, 0.33 ns of buffer and 0.59 ns of gates in a 2.04 ns cycle (design
notes 1.52). In every run the repair puts a delay gate on q's inputs, because q may change soon after the ck156
fall at the port while the logic's clock tree delays the fall by 0.8 to 1.0 ns, and hold on q to the fall
registers rests on the vote tree's least delay. The gate stands in the setup path from q through the vote tree
too. It was about 0.76 ns at the slow corner with q's minimum input delay at 0.22 ns, and 1.24 ns with 0.13 ns
in the run of revision da4e238, and the vote tree met setup with it. With 0.03 ns (section 6) the gate on q[7]
is 1.03 ns behind a 0.48 ns input buffer.

7. Run Time
===========

Detailed routing took most of the flow's time, and the placement and routing settings of section 2 were chosen
to shorten it. None of them touches a constraint, a corner, the derate or the router's iteration limit, and every
run below ended with 0 router violations. Each run started from an empty work folder on four threads, on the
logic of revision da4e238, beside other runs on the eight-core machine (load average 5 to 9 in the last four),
so its wall time varies with their load and its CPU time compares better. Each row adds one change to the one above it. The
table gives the violations after the first router iteration, the optimization iterations of the first detailed
routing, the shorter routing passes that follow each antenna repair, and the flow's own stage times.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 16 16 16

   * - Settings
     - First iteration violations
     - Iterations, antenna passes
     - Detailed routing, wall and CPU (s)
     - Whole flow, wall and CPU (s)
     - Setup slack, slow (ns)
   * - PLACE_DENSITY 0.55, the platform's routing capacities (the run of revision da4e238)
     - 7177
     - 7, 1
     - 1542, 4785
     - 2234, 6328
     - 0.112
   * - met1 at 40 % of its tracks in global routing
     - 3905
     - 7, 1
     - 1193, 3742
     - 1826, 5081
     - -0.094 (kp[1])
   * - and PLACE_DENSITY 0.45
     - 4105
     - 8, 1
     - 940, 3116
     - 1422, 4215
     - 0.014
   * - and one site of padding (section 2)
     - 3033
     - 6, 2
     - 708, 2352
     - 1179, 3287
     - 0.082
   * - the same, revision c3e6cc5
     - 3033
     - 6, 2
     - 793, 2603
     - 1195, 3406
     - 0.082
   * - the constraints of section 4 and a setup repair margin of 0.15 ns (section 6)
     - 2978
     - 4, 1
     - 350, not taken
     - 535, not taken
     - 0.073

The met1 cut moved global routes from met1 to met3 (met3 demand 8474 against 2183) and brought the first
iteration's shorts on met1 from 4141 to 1692. The placer's routability mode reads the same capacities, so the
cut also gave another placement and clock tree, and in that run the proportional gain's path to kp[1] missed
setup at the slow corner. The lower density spread the cells over the whole core and made each full router
iteration cheaper (about 7 CPU minutes against 8). The padding took most of the time out of pin access, which
runs in global routing and again at the start of every detailed routing. On the placed design of the third row,
pin access took 122 s on four threads, 76 s of it on rows of abutting cells, and 50 s once the cells were padded.

The flow was not run alone on the machine, so its time alone was not measured. As the sign-off bench beside
other runs it took 1213 s and 1226 s of wall time with the settings of section 2.
