* ==============================================================================
* clk_div.sp  ripple divider by 2, 4 and 8
* ==============================================================================
.subckt clk_div ck ck312 ck156 ck78 ck156_local vdd vss

* Each stage is a nine-transistor TSPC flop whose inverted output is fed
* straight back as data. Every node is rewritten within one input cycle, so
* the divider leaves any power-up state after at most two input cycles.
*
* The stages and the deserialiser run on local clocks. The logic's clock
* roots hang on separate port drivers, each fed from its stage's q in parallel
* with the local inverter, so their load reaches no stage and not the word
* window.

* ------------------------------------------------------------------------------
* Stage 1, toggle to ck312
* ------------------------------------------------------------------------------
* input stage, follows the inverse of q while the clock is low
Xmp1a    x1_p         q1           vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
Xmp1b    x1           ck           x1_p  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
Xmn1a    x1           q1           vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
* precharged evaluate stage
Xmp1c    y1           ck           vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
Xmn1b    y1           x1           y1_n  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
Xmn1c    y1_n         ck           vss   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
* output stage, holds q while the clock is low
Xmp1d    q1           y1           vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
Xmn1d    q1           ck           q1_n  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
Xmn1e    q1_n         y1           vss   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
* local clock to stage 2
Xmo1n    ck312_local  q1           vss   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
Xmo1p    ck312_local  q1           vdd   vdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1  ps=3.1
* port driver, sized for a clkbuf_16 and 25 fF of route
Xmd1n    ck312        q1           vss   vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1  ps=3.1
Xmd1p    ck312        q1           vdd   vdd  sky130_fd_pr__pfet_01v8  w=3.15  l=0.15  ad=0.9135  as=0.9135  pd=6.88  ps=6.88

* ------------------------------------------------------------------------------
* Stage 2, toggle to ck156
* ------------------------------------------------------------------------------
* input stage, follows the inverse of q while the clock is low
Xmp2a    x2_p         q2           vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
Xmp2b    x2           ck312_local  x2_p  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
Xmn2a    x2           q2           vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
* precharged evaluate stage
Xmp2c    y2           ck312_local  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
Xmn2b    y2           x2           y2_n  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
Xmn2c    y2_n         ck312_local  vss   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
* output stage, holds q while the clock is low
Xmp2d    q2           y2           vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
Xmn2d    q2           ck312_local  q2_n  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
Xmn2e    q2_n         y2           vss   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
* local clock to stage 3 and the deserialiser's word window
Xmo2n    ck156_local  q2           vss   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
Xmo2p    ck156_local  q2           vdd   vdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1  ps=3.1
* port driver, sized for a clkbuf_16 and 40 fF of route
Xmd2n    ck156        q2           vss   vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94
Xmd2p    ck156        q2           vdd   vdd  sky130_fd_pr__pfet_01v8  w=4.2   l=0.15  ad=1.218  as=1.218  pd=8.98  ps=8.98

* ------------------------------------------------------------------------------
* Stage 3, toggle to ck78
* ------------------------------------------------------------------------------
* input stage, follows the inverse of q while the clock is low
Xmp3a    x3_p         q3           vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
Xmp3b    x3           ck156_local  x3_p  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
Xmn3a    x3           q3           vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
* precharged evaluate stage
Xmp3c    y3           ck156_local  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.64  l=0.15  ad=0.1856  as=0.1856  pd=1.86  ps=1.86
Xmn3b    y3           x3           y3_n  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
Xmn3c    y3_n         ck156_local  vss   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
* output stage, holds q while the clock is low
Xmp3d    q3           y3           vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
Xmn3d    q3           ck156_local  q3_n  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
Xmn3e    q3_n         y3           vss   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
* port driver only, since no stage follows, sized for a clkbuf_16 and 45 fF of route
Xmd3n    ck78         q3           vss   vss  sky130_fd_pr__nfet_01v8  w=2.1   l=0.15  ad=0.609  as=0.609  pd=4.78  ps=4.78
Xmd3p    ck78         q3           vdd   vdd  sky130_fd_pr__pfet_01v8  w=5.25  l=0.15  ad=1.5225  as=1.5225  pd=11.08  ps=11.08

* wire loads
cw_q1      q1           vss 2f
cw_q2      q2           vss 2f
cw_q3      q3           vss 2f
cw_ck312   ck312_local  vss 2f
.ends clk_div
