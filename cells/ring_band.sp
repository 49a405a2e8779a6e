* ==============================================================================
* ring_band.sp  binary switched MIM band capacitors
* ==============================================================================
.subckt ring_band node band4 band3 band2 band1 band0 vss

* ------------------------------------------------------------------------------
* Capacitors, 1 um x 1 um unit
* ------------------------------------------------------------------------------
Xc4   top4  vss   sky130_fd_pr__cap_mim_m3_1  w=1  l=1  m=16
Xc3   top3  vss   sky130_fd_pr__cap_mim_m3_1  w=1  l=1  m=8
Xc2   top2  vss   sky130_fd_pr__cap_mim_m3_1  w=1  l=1  m=4
Xc1   top1  vss   sky130_fd_pr__cap_mim_m3_1  w=1  l=1  m=2
Xc0   top0  vss   sky130_fd_pr__cap_mim_m3_1  w=1  l=1  m=1

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* The switches sit between the ring node and the capacitors. An off capacitor
* then floats behind a reverse-biased junction, where a switch to vss would let
* its lower plate pump below ground and drift the frequency for microseconds.
Xs4   node  band4  top4  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  m=16  ad=0.145  as=0.145  pd=1.58  ps=1.58
Xs3   node  band3  top3  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  m=8   ad=0.145  as=0.145  pd=1.58  ps=1.58
Xs2   node  band2  top2  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  m=4   ad=0.145  as=0.145  pd=1.58  ps=1.58
Xs1   node  band1  top1  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  m=2   ad=0.145  as=0.145  pd=1.58  ps=1.58
Xs0   node  band0  top0  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  m=1   ad=0.145  as=0.145  pd=1.58  ps=1.58

.ends ring_band
