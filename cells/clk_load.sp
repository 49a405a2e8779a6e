* ==============================================================================
* clk_load.sp  sampler and deserialiser clock pin load
* ==============================================================================
* Gate area of the sampler's clock pin (6 um tail, four 0.8 um resets) and of
* the deserialiser's phase inverter (2.1 / 3.15 um), with the 12 fF route of a
* sampler clock. It loads the odd ring phases in the receiver and every phase in
* the ring benches and table, so it must follow those two pins.
.subckt clk_load node vdd vss
Xdn   vss  node  vss  vss  sky130_fd_pr__nfet_01v8  w=8.1   l=0.15  ad=2.35  as=2.35  pd=16.78  ps=16.78
Xdp   vdd  node  vdd  vdd  sky130_fd_pr__pfet_01v8  w=6.35  l=0.15  ad=1.84  as=1.84  pd=13.28  ps=13.28
cw    node vss  12f
.ends clk_load
