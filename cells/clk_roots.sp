* ==============================================================================
* clk_roots.sp  logic clock-tree roots on the divided clocks
* ==============================================================================
* The routed logic takes each divided clock into one clkbuf_16 at the root of
* its tree. Decks that use this load include the kit's sky130_fd_sc_hd cells
* and give vdd from the logic's supply.
.subckt clk_roots ck312 ck156 ck78 vdd vss

* root buffers
x312   ck312  vss  vss  vdd  vdd  t312  sky130_fd_sc_hd__clkbuf_16
x156   ck156  vss  vss  vdd  vdd  t156  sky130_fd_sc_hd__clkbuf_16
x78    ck78   vss  vss  vdd  vdd  t78   sky130_fd_sc_hd__clkbuf_16

* route to each root: the routed logic's own wire (8.7, 20.1 and 27.3 fF),
* 15 fF from the receiver to the logic, and a few fF for a new route
cr312  ck312  vss  25f
cr156  ck156  vss  40f
cr78   ck78   vss  45f

* next level of each tree: eight, eight and two clkbuf_16 inputs and their wire
ct312  t312   vss  80f
ct156  t156   vss  120f
ct78   t78    vss  30f

.ends clk_roots
