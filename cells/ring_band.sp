* ==============================================================================
* ring_band.sp  binary switched MIM band capacitors
* ==============================================================================
.subckt ring_band node sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 vdd vss

* ------------------------------------------------------------------------------
* Capacitors, 2 um x 2 um unit
* ------------------------------------------------------------------------------
* 2 um is the smallest side the kit's MIM generator draws (about 9.5 fF)
Xc4   top4  vss   sky130_fd_pr__cap_mim_m3_1  w=2  l=2  m=16
Xc3   top3  vss   sky130_fd_pr__cap_mim_m3_1  w=2  l=2  m=8
Xc2   top2  vss   sky130_fd_pr__cap_mim_m3_1  w=2  l=2  m=4
Xc1   top1  vss   sky130_fd_pr__cap_mim_m3_1  w=2  l=2  m=2
Xc0   top0  vss   sky130_fd_pr__cap_mim_m3_1  w=2  l=2  m=1

* ------------------------------------------------------------------------------
* Transmission-gate switches
* ------------------------------------------------------------------------------
* The switches sit between the ring node and the capacitors. An off capacitor
* then floats behind reverse-biased junctions, where a switch to vss would let
* its lower plate pump below ground and drift the frequency for microseconds.
* At the top of the swing (about 1.1 V) the nMOS is near cut-off from body
* effect, and the pMOS carries the capacitor there.
Xn4   node  sel4   top4  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  m=16  ad=0.244  as=0.244  pd=2.26  ps=2.26
Xp4   node  selb4  top4  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  m=16  ad=0.244  as=0.244  pd=2.26  ps=2.26
Xn3   node  sel3   top3  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  m=8   ad=0.244  as=0.244  pd=2.26  ps=2.26
Xp3   node  selb3  top3  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  m=8   ad=0.244  as=0.244  pd=2.26  ps=2.26
Xn2   node  sel2   top2  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  m=4   ad=0.244  as=0.244  pd=2.26  ps=2.26
Xp2   node  selb2  top2  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  m=4   ad=0.244  as=0.244  pd=2.26  ps=2.26
Xn1   node  sel1   top1  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  m=2   ad=0.244  as=0.244  pd=2.26  ps=2.26
Xp1   node  selb1  top1  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  m=2   ad=0.244  as=0.244  pd=2.26  ps=2.26
Xn0   node  sel0   top0  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  m=1   ad=0.244  as=0.244  pd=2.26  ps=2.26
Xp0   node  selb0  top0  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  m=1   ad=0.244  as=0.244  pd=2.26  ps=2.26

.ends ring_band
