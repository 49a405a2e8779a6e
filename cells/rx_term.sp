* ==============================================================================
* rx_term.sp  100 ohm differential line termination
* ==============================================================================
.subckt rx_term inp inn

* Three 5.73 um strips in parallel keep the poly heads near 20 % of the total.
* The port list has no ground, so the resistor body goes to the global substrate.
Xr1        inp      inn      0    sky130_fd_pr__res_high_po  w=5.73  l=4.04
Xr2        inp      inn      0    sky130_fd_pr__res_high_po  w=5.73  l=4.04
Xr3        inp      inn      0    sky130_fd_pr__res_high_po  w=5.73  l=4.04

.ends rx_term
