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
* Bands, one on every node
* ------------------------------------------------------------------------------
Xb0    p0    band4 band3 band2 band1 band0 vss ring_band
Xb45   p45   band4 band3 band2 band1 band0 vss ring_band
Xb90   p90   band4 band3 band2 band1 band0 vss ring_band
Xb135  p135  band4 band3 band2 band1 band0 vss ring_band
Xb180  p180  band4 band3 band2 band1 band0 vss ring_band
Xb225  p225  band4 band3 band2 band1 band0 vss ring_band
Xb270  p270  band4 band3 band2 band1 band0 vss ring_band
Xb315  p315  band4 band3 band2 band1 band0 vss ring_band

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
* fight with stage 1, which would leave both outputs low.
Xmeni  enb   en    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
Xmepi  enb   en    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
Xmsn   p0    enb   vss   vss   sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58  ps=8.58
Xmsp   p180  en    vdd   vdd   sky130_fd_pr__pfet_01v8  w=8     l=0.15  ad=2.32   as=2.32   pd=16.6  ps=16.6

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_p0    p0    vss  2f
cw_p45   p45   vss  2f
cw_p90   p90   vss  2f
cw_p135  p135  vss  2f
cw_p180  p180  vss  2f
cw_p225  p225  vss  2f
cw_p270  p270  vss  2f
cw_p315  p315  vss  2f
cw_vtop  vtop  vss  5f

.ends ring
