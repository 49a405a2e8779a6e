* ==============================================================================
* clk_buf.sp  ring phase to rail-level clock
* ==============================================================================
.subckt clk_buf in out vdd vss

* ------------------------------------------------------------------------------
* Input inverter
* ------------------------------------------------------------------------------
* strong nMOS puts the threshold near the middle of the 0 to 1.1 V ring swing
Xmp1  mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  ad=0.725  as=0.725  pd=5.58   ps=5.58
Xmn1  mid  in   vss  vss  sky130_fd_pr__nfet_01v8  w=4    l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Output inverter
* ------------------------------------------------------------------------------
* sized for edges under 60 ps into the sampler, deserialiser and divider clocks
Xmp2  out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8  w=11   l=0.15  ad=3.19   as=3.19   pd=22.6   ps=22.6
Xmn2  out  mid  vss  vss  sky130_fd_pr__nfet_01v8  w=5    l=0.15  ad=1.45   as=1.45   pd=10.6   ps=10.6

.ends clk_buf
