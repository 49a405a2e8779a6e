* ==============================================================================
* clk_buf.sp  ring phase to rail-level clock
* ==============================================================================
.subckt clk_buf in out vdd vss

* ------------------------------------------------------------------------------
* Input inverter
* ------------------------------------------------------------------------------
* The ring node rises only to vtop, far below vdd at 125 C. A standard pMOS here
* stays half on at the top of the swing, so mid falls late and slowly against it.
* high Vt so that it is nearly off at the top of the ring swing, 8 um to lift mid in time
Xmp1  mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=8    l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
* low Vt and 10 um so that mid falls while the ring node is still rising
Xmn1  mid  in   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=10   l=0.15  ad=2.9    as=2.9    pd=20.58  ps=20.58

* ------------------------------------------------------------------------------
* Output inverter
* ------------------------------------------------------------------------------
* 18 um for the rising edge into a sampler clock pin and a deserialiser phase
Xmp2  out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8      w=18   l=0.15  ad=5.22   as=5.22   pd=36.58  ps=36.58
* 7 um for the falling edge into the same load
Xmn2  out  mid  vss  vss  sky130_fd_pr__nfet_01v8      w=7    l=0.15  ad=2.03   as=2.03   pd=14.58  ps=14.58

.ends clk_buf
