# ==============================================================================
# constraint.sdc  rx_logic timing at the ring's fastest band
# ==============================================================================
current_design rx_logic

# ------------------------------------------------------------------------------
# Ring clocks
# ------------------------------------------------------------------------------
# The datapath clocks follow the band during the search, so they are timed at
# the extracted ring's fastest band at ff and -40 C (979.85 MHz, band_high_mhz
# of signoff sim signoff/hakro_ring.toml ring --corner ff).
set ring_mhz     979.85
set ck312_period [expr {2000.0 / $ring_mhz}]
set ck156_period [expr {2.0 * $ck312_period}]
set ck78_period  [expr {4.0 * $ck312_period}]

create_clock -name ck312 -period $ck312_period [get_ports ck312]

# Divided clocks: each stage of the ripple divider toggles on the rise of the
# one before. Their source latencies are the delays between the ports in the
# lanes at ff and ss, each port loaded by its clock-tree root and route: 111 to
# 201 ps from ck312 to ck156 and 269 to 464 ps from ck312 to ck78.
create_generated_clock -name ck156 -source [get_ports ck312] -divide_by 2 [get_ports ck156]
create_generated_clock -name ck78  -source [get_ports ck156] -divide_by 2 [get_ports ck78]
set_clock_latency -source -early 0.111 [get_clocks ck156]
set_clock_latency -source -late  0.201 [get_clocks ck156]
set_clock_latency -source -early 0.269 [get_clocks ck78]
set_clock_latency -source -late  0.464 [get_clocks ck78]

# ------------------------------------------------------------------------------
# Reference clock
# ------------------------------------------------------------------------------
set refclk_period 12.8
create_clock -name refclk -period $refclk_period [get_ports refclk]

# ------------------------------------------------------------------------------
# Crossings between refclk and the ring clocks
# ------------------------------------------------------------------------------
# refclk is asynchronous to the ring. Every crossing passes rx_sync, a
# request and acknowledge snapshot or the handshake that holds the count, so
# each path only needs to arrive within one period of its target clock.
set ring_clocks [get_clocks {ck312 ck156 ck78}]

set_max_delay -ignore_clock_latency -from [get_clocks refclk] -to [get_clocks ck312] $ck312_period
set_max_delay -ignore_clock_latency -from [get_clocks refclk] -to [get_clocks ck156] $ck156_period
set_max_delay -ignore_clock_latency -from [get_clocks refclk] -to [get_clocks ck78]  $ck78_period
set_max_delay -ignore_clock_latency -from $ring_clocks -to [get_clocks refclk] $refclk_period
set_false_path -hold -from [get_clocks refclk] -to $ring_clocks
set_false_path -hold -from $ring_clocks -to [get_clocks refclk]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# The divided clocks' ports take at most 0.13 ns from 20 to 80% in the lanes
# (ss), with the logic's clock-tree roots and route on them
set_input_transition 0.15 [all_inputs]

# The deserialiser's word changes 0.072 (ff) to 0.288 ns (ss, -40 C) after
# the ck156 fall at the port in the lanes, whose ports carry the logic's
# clock-tree roots and route. The least delay keeps 40 ps below that for the bridges, which place
# each crossing up to one time step late, and for mismatch among the latches,
# which no lane simulates. The largest delay covers a port with no route, whose
# fall came about 0.09 ns earlier at ss in a deck of the divider alone.
set q_ports [get_ports {q[*]}]
set_input_delay -clock ck156 -clock_fall -min 0.03 $q_ports
set_input_delay -clock ck156 -clock_fall -max 0.40 $q_ports

# Host port on refclk. A register read is combinational from addr to rdata,
# so the host's own paths get a third of the period at each end.
set host_budget [expr {$refclk_period / 3}]
set host_ports  [get_ports {addr[*] wr wdata[*]}]
set_input_delay -clock refclk -min 0.0 $host_ports
set_input_delay -clock refclk -max $host_budget $host_ports

# rst_n asserts at once and is released through rx_sync in every domain, so
# like the crossings it is bounded by the shortest ring period.
set_input_delay -clock refclk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] $ck312_period
set_false_path -hold -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# The proportional codes (pup, pdn and kp) must reach their pins within
# half a ck156 cycle of the edge that launched them, which leaves the other
# half for the kit inverters in front of the ring's DAC.
set_load 0.010 [all_outputs]

set_output_delay -clock ck156 -clock_fall -max [expr {$ck156_period / 2}] [get_ports {pup pdn}]
set_output_delay -clock ck156 -max [expr {$ck156_period / 2}] [get_ports {kp[*]}]

# The integral code moves at most once a ck78 cycle and must settle within
# it. It comes from the loop on ck78 or from the search on refclk, and the
# latter reaches it through the crossing bound. In tracking the loop moves
# band with fine, in the same ck78 cycle.
set_output_delay -clock ck78 -max 0.0 [get_ports {fine[*] band[*]}]

# The search's codes settle for eight refclk cycles before each count
set_output_delay -clock refclk -max [expr {$refclk_period / 2}] -add_delay [get_ports {en band[*]}]

# The DAC holds no register, so the codes to the ring carry no hold check
set_false_path -hold -to [get_ports {pup pdn kp[*] fine[*] en band[*]}]

# Words and the host's outputs
set_output_delay -clock ck78 -min 0.0 [get_ports {data[*]}]
set_output_delay -clock ck78 -max [expr {$ck78_period / 2}] [get_ports {data[*]}]

set host_outputs [get_ports {rdata[*] lock timeout}]
set_output_delay -clock refclk -min 0.0 $host_outputs
set_output_delay -clock refclk -max $host_budget $host_outputs

# ------------------------------------------------------------------------------
# Phase loop in tracking
# ------------------------------------------------------------------------------
# The phase loop (rx_loop: phase detector and loop filter) is held in reset
# until the search has ended, and runs only on the trained codes, where the
# ring runs at half the data rate, 625 MHz +-300 ppm. The loop has lost the
# data long before the ring leaves the specification's band cover of 590 to
# 660 MHz, so the loop's own paths are timed at the top of the cover, 660 MHz,
# in place of the fastest band. Each bound below is the time that 660 MHz
# gives the path's launch and capture edges; hold stays at the fastest band.
set track_mhz   660.0
set track_ck156 [expr {4000.0 / $track_mhz}]
set track_ck78  [expr {8000.0 / $track_mhz}]

# q to the ck156 fall registers, which only the loop has: the vote tree from
# the word to pup and pdn, one ck156 period
set_max_delay -from $q_ports -fall_to [get_clocks ck156] $track_ck156

# pup and pdn on the fall to their sum and their activity on the next rise,
# half a period
set loop_fall [get_cells {loop.filter.pup* loop.filter.pdn*}]
set_max_delay -from $loop_fall -to [get_cells {loop.filter.vote_pair* loop.filter.vote_seen*}] [expr {$track_ck156 / 2}]

# The integral path's accumulator, fine code and band moves, one ck78 period
set loop_ck78 [get_cells {loop.filter.votes* loop.filter.threshold* loop.filter.accumulator* loop.filter.fine_code*
                          loop.filter.loaded* loop.filter.band_code* loop.filter.settle* loop.filter.boost*
                          loop.filter.step*}]
set_max_delay -from $loop_ck78 -to $loop_ck78 $track_ck78

# pup, pdn and kp act on the ring only while the loop runs (kp sets the size
# of the step that pup and pdn take). Each gets half a 660 MHz ck156 cycle,
# and the kit inverters the other half: the bound adds the port's output
# delay of half a fastest-band cycle above, which counts against it.
set_max_delay -to [get_ports {pup pdn kp[*]}] [expr {$track_ck156 / 2 + $ck156_period / 2}]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
