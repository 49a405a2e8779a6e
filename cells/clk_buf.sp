* ==============================================================================
* clk_buf.sp  ring phase to rail-level clock
* ==============================================================================
.subckt clk_buf in out vdd vss

* ------------------------------------------------------------------------------
* Input inverter
* ------------------------------------------------------------------------------
* strong nMOS puts the threshold near the middle of the 0 to 1.1 V ring swing
Xmp1  mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8  w=5    l=0.15  ad=1.45   as=1.45   pd=10.58  ps=10.58
Xmn1  mid  in   vss  vss  sky130_fd_pr__nfet_01v8  w=8    l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58

* ------------------------------------------------------------------------------
* Output inverter
* ------------------------------------------------------------------------------
* sized for edges under 60 ps into a sampler clock pin and a deserialiser phase
Xmp2  out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8  w=18   l=0.15  ad=5.22   as=5.22   pd=36.58  ps=36.58
Xmn2  out  mid  vss  vss  sky130_fd_pr__nfet_01v8  w=7    l=0.15  ad=2.03   as=2.03   pd=14.58  ps=14.58

.ends clk_buf
