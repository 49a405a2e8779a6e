* ==============================================================================
* rx_buf.sp  resistive-feedback inverter buffer
* ==============================================================================
.subckt rx_buf inp inn outp outn vdd vss

* Each inverter drives the opposite output, so the block does not invert.

* The pMOS are lvt. With standard devices at ss and -40 C the two thresholds
* add up to nearly the 1.71 V supply, and the buffer gain fell to 1.2. An lvt
* nMOS would lower the trip point, and with it the sampler common mode, by
* about 0.1 V.

* ------------------------------------------------------------------------------
* inn to outp
* ------------------------------------------------------------------------------
Xmpa       outp     inn      vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.35  ad=4.64  as=4.64  pd=32.58  ps=32.58
Xmna       outp     inn      vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
Xrfa       outp     inn      vss      sky130_fd_pr__res_high_po  w=0.35  l=2

* ------------------------------------------------------------------------------
* inp to outn
* ------------------------------------------------------------------------------
Xmpb       outn     inp      vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.35  ad=4.64  as=4.64  pd=32.58  ps=32.58
Xmnb       outn     inp      vss      vss  sky130_fd_pr__nfet_01v8      w=8     l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
Xrfb       outn     inp      vss      sky130_fd_pr__res_high_po  w=0.35  l=2

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_outp    outp     vss      10f
cw_outn    outn     vss      10f

.ends rx_buf
