* ==============================================================================
* ring.sp  four-stage ring with band, DAC and start
* ==============================================================================
.subckt ring en band4 band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 pup pdn kp1 kp0
+ nbias p0 p45 p90 p135 p180 p225 p270 p315 vdd vss

* ------------------------------------------------------------------------------
* Stages
* ------------------------------------------------------------------------------
* every stage inverts, so the twist at stage 1 closes an odd loop for the difference
Xst1  p135  p315  p0    p180  vtop  vss  ring_stage
Xst2  p0    p180  p225  p45   vtop  vss  ring_stage
Xst3  p225  p45   p90   p270  vtop  vss  ring_stage
Xst4  p90   p270  p315  p135  vtop  vss  ring_stage

* ------------------------------------------------------------------------------
* Band code restored on vdd
* ------------------------------------------------------------------------------
* The band bits arrive on the logic supply. Two inverters on vdd give both
* polarities to the transmission gates, so that the logic supply does not set
* how far the switches conduct at the top of the swing.
Xbin4  selb4  band4  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xbip4  selb4  band4  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
Xbon4  sel4   selb4  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xbop4  sel4   selb4  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
Xbin3  selb3  band3  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xbip3  selb3  band3  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
Xbon3  sel3   selb3  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xbop3  sel3   selb3  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
Xbin2  selb2  band2  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xbip2  selb2  band2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
Xbon2  sel2   selb2  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xbop2  sel2   selb2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
Xbin1  selb1  band1  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xbip1  selb1  band1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
Xbon1  sel1   selb1  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xbop1  sel1   selb1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
Xbin0  selb0  band0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xbip0  selb0  band0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
Xbon0  sel0   selb0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xbop0  sel0   selb0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26

* ------------------------------------------------------------------------------
* Bands, one on every node
* ------------------------------------------------------------------------------
Xb0     p0    sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 vdd vss ring_band
Xb45    p45   sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 vdd vss ring_band
Xb90    p90   sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 vdd vss ring_band
Xb135   p135  sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 vdd vss ring_band
Xb180   p180  sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 vdd vss ring_band
Xb225   p225  sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 vdd vss ring_band
Xb270   p270  sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 vdd vss ring_band
Xb315   p315  sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 vdd vss ring_band

* ------------------------------------------------------------------------------
* Current DAC
* ------------------------------------------------------------------------------
Xdac  nbias fine6 fine5 fine4 fine3 fine2 fine1 fine0 pup pdn kp1 kp0 vtop vdd vss ring_dac

* ------------------------------------------------------------------------------
* Start device
* ------------------------------------------------------------------------------
* While en is low, stage 1 is held apart (p0 low, p180 high), so the ring leaves
* the even common-mode latch in which the operating point can otherwise settle.
* The pull-up is fed from vdd because vtop is current-limited and sags under the
* fight with stage 1, which would leave both outputs low. Its gate is en restored
* on vdd, because en from a low logic supply leaks it at 125 C.
Xmeni  enb   en    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xmepi  enb   en    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
Xmern  enr   enb   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xmerp  enr   enb   vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
Xmsn   p0    enb   vss   vss   sky130_fd_pr__nfet_01v8  w=4.5   l=0.15  m=4  ad=1.31   as=1.31   pd=9.58   ps=9.58
Xmsp   p180  enr   vdd   vdd   sky130_fd_pr__pfet_01v8  w=9     l=0.15  m=4  ad=2.61   as=2.61   pd=18.6   ps=18.6

.ends ring
