* ==============================================================================
* deser.sp  four 1:4 sample demultiplexers retimed to ck156
* ==============================================================================
.subckt deser d0 e0 d1 e1 ck0 ck90 ck180 ck270 ck156 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss

* ------------------------------------------------------------------------------
* Phase clock buffers
* ------------------------------------------------------------------------------
* ck0 also drives the divider's first stage (3.16 um of gate), so the other
* three inverters are sized to the sum of that and the ck0 inverter.
* ck270 is not used here and its inverter only balances the load.
Xmk0n      k0        ck0       vss       vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmk0p      k0        ck0       vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xmk90n     cb90      ck90      vss       vss  sky130_fd_pr__nfet_01v8  w=2.1  l=0.15  ad=0.609 as=0.609 pd=4.78 ps=4.78
Xmk90p     cb90      ck90      vdd       vdd  sky130_fd_pr__pfet_01v8  w=3.15 l=0.15  ad=0.9135 as=0.9135 pd=6.88 ps=6.88
Xmk180n    cb180     ck180     vss       vss  sky130_fd_pr__nfet_01v8  w=2.1  l=0.15  ad=0.609 as=0.609 pd=4.78 ps=4.78
Xmk180p    cb180     ck180     vdd       vdd  sky130_fd_pr__pfet_01v8  w=3.15 l=0.15  ad=0.9135 as=0.9135 pd=6.88 ps=6.88
Xmk270n    cb270     ck270     vss       vss  sky130_fd_pr__nfet_01v8  w=2.1  l=0.15  ad=0.609 as=0.609 pd=4.78 ps=4.78
Xmk270p    cb270     ck270     vdd       vdd  sky130_fd_pr__pfet_01v8  w=3.15 l=0.15  ad=0.9135 as=0.9135 pd=6.88 ps=6.88

* true and inverted domain clocks
Xmc0n      c0        k0        vss       vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xmc0p      c0        k0        vdd       vdd  sky130_fd_pr__pfet_01v8  w=2.52 l=0.15  ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xmcb0n     cb0       c0        vss       vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xmcb0p     cb0       c0        vdd       vdd  sky130_fd_pr__pfet_01v8  w=2.52 l=0.15  ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xmc90n     c90       cb90      vss       vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xmc90p     c90       cb90      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.89 l=0.15  ad=0.5481 as=0.5481 pd=4.36 ps=4.36
Xmc180n    c180      cb180     vss       vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmc180p    c180      cb180     vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* ------------------------------------------------------------------------------
* Input inverters
* ------------------------------------------------------------------------------
* Each stream is inverted on entry, so the master nodes that the output latches
* read carry the samples in true sense.
Xmid0n     d0n       d0        vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmid0p     d0n       d0        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmie0n     e0n       e0        vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmie0p     e0n       e0        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmid1n     d1n       d1        vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmid1p     d1n       d1        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmie1n     e1n       e1        vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmie1p     e1n       e1        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* ------------------------------------------------------------------------------
* Sample shift registers
* ------------------------------------------------------------------------------
* C2MOS flops, dynamic and rewritten every 1.6 ns. Each stream is taken
* half a period after its own sampler clock, ck90 for d1 and e1, ck0 for e0 and
* ck180 for d0, whose later stages move to ck0. The output latches read the
* master nodes, which are steady through the load window, so a chain ends in a
* master latch alone.

* d1 on ck90
Xmd1f1ap1  d1f1a_p   d1n       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd1f1ap2  d1m1      c90       d1f1a_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd1f1an2  d1m1      cb90      d1f1a_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd1f1an1  d1f1a_n   d1n       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd1f1bp1  d1f1b_p   d1m1      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd1f1bp2  d1s1      cb90      d1f1b_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd1f1bn2  d1s1      c90       d1f1b_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd1f1bn1  d1f1b_n   d1m1      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd1f2ap1  d1f2a_p   d1s1      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd1f2ap2  d1m2      c90       d1f2a_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd1f2an2  d1m2      cb90      d1f2a_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd1f2an1  d1f2a_n   d1s1      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd1f2bp1  d1f2b_p   d1m2      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd1f2bp2  d1s2      cb90      d1f2b_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd1f2bn2  d1s2      c90       d1f2b_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd1f2bn1  d1f2b_n   d1m2      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd1f3ap1  d1f3a_p   d1s2      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd1f3ap2  d1m3      c90       d1f3a_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd1f3an2  d1m3      cb90      d1f3a_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd1f3an1  d1f3a_n   d1s2      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd1f3bp1  d1f3b_p   d1m3      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd1f3bp2  d1s3      cb90      d1f3b_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd1f3bn2  d1s3      c90       d1f3b_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd1f3bn1  d1f3b_n   d1m3      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd1f4ap1  d1f4a_p   d1s3      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd1f4ap2  d1m4      c90       d1f4a_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd1f4an2  d1m4      cb90      d1f4a_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd1f4an1  d1f4a_n   d1s3      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* e1 on ck90
Xme1f1ap1  e1f1a_p   e1n       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme1f1ap2  e1m1      c90       e1f1a_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme1f1an2  e1m1      cb90      e1f1a_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xme1f1an1  e1f1a_n   e1n       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xme1f1bp1  e1f1b_p   e1m1      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme1f1bp2  e1s1      cb90      e1f1b_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme1f1bn2  e1s1      c90       e1f1b_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xme1f1bn1  e1f1b_n   e1m1      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xme1f2ap1  e1f2a_p   e1s1      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme1f2ap2  e1m2      c90       e1f2a_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme1f2an2  e1m2      cb90      e1f2a_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xme1f2an1  e1f2a_n   e1s1      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xme1f2bp1  e1f2b_p   e1m2      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme1f2bp2  e1s2      cb90      e1f2b_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme1f2bn2  e1s2      c90       e1f2b_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xme1f2bn1  e1f2b_n   e1m2      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xme1f3ap1  e1f3a_p   e1s2      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme1f3ap2  e1m3      c90       e1f3a_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme1f3an2  e1m3      cb90      e1f3a_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xme1f3an1  e1f3a_n   e1s2      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xme1f3bp1  e1f3b_p   e1m3      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme1f3bp2  e1s3      cb90      e1f3b_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme1f3bn2  e1s3      c90       e1f3b_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xme1f3bn1  e1f3b_n   e1m3      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xme1f4ap1  e1f4a_p   e1s3      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme1f4ap2  e1m4      c90       e1f4a_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme1f4an2  e1m4      cb90      e1f4a_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xme1f4an1  e1f4a_n   e1s3      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* e0 on ck0
Xme0f1ap1  e0f1a_p   e0n       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme0f1ap2  e0m1      c0        e0f1a_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme0f1an2  e0m1      cb0       e0f1a_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xme0f1an1  e0f1a_n   e0n       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xme0f1bp1  e0f1b_p   e0m1      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme0f1bp2  e0s1      cb0       e0f1b_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme0f1bn2  e0s1      c0        e0f1b_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xme0f1bn1  e0f1b_n   e0m1      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xme0f2ap1  e0f2a_p   e0s1      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme0f2ap2  e0m2      c0        e0f2a_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme0f2an2  e0m2      cb0       e0f2a_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xme0f2an1  e0f2a_n   e0s1      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xme0f2bp1  e0f2b_p   e0m2      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme0f2bp2  e0s2      cb0       e0f2b_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme0f2bn2  e0s2      c0        e0f2b_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xme0f2bn1  e0f2b_n   e0m2      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xme0f3ap1  e0f3a_p   e0s2      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme0f3ap2  e0m3      c0        e0f3a_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme0f3an2  e0m3      cb0       e0f3a_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xme0f3an1  e0f3a_n   e0s2      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xme0f3bp1  e0f3b_p   e0m3      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme0f3bp2  e0s3      cb0       e0f3b_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme0f3bn2  e0s3      c0        e0f3b_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xme0f3bn1  e0f3b_n   e0m3      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xme0f4ap1  e0f4a_p   e0s3      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme0f4ap2  e0m4      c0        e0f4a_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xme0f4an2  e0m4      cb0       e0f4a_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xme0f4an1  e0f4a_n   e0s3      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d0 on ck180, then ck0
Xmd0f1ap1  d0f1a_p   d0n       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd0f1ap2  d0m1      c180      d0f1a_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd0f1an2  d0m1      cb180     d0f1a_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd0f1an1  d0f1a_n   d0n       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd0f1bp1  d0f1b_p   d0m1      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd0f1bp2  d0s1      cb180     d0f1b_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd0f1bn2  d0s1      c180      d0f1b_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd0f1bn1  d0f1b_n   d0m1      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd0f2ap1  d0f2a_p   d0s1      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd0f2ap2  d0m2      c0        d0f2a_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd0f2an2  d0m2      cb0       d0f2a_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd0f2an1  d0f2a_n   d0s1      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd0f2bp1  d0f2b_p   d0m2      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd0f2bp2  d0s2      cb0       d0f2b_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd0f2bn2  d0s2      c0        d0f2b_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd0f2bn1  d0f2b_n   d0m2      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd0f3ap1  d0f3a_p   d0s2      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd0f3ap2  d0m3      c0        d0f3a_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd0f3an2  d0m3      cb0       d0f3a_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd0f3an1  d0f3a_n   d0s2      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd0f3bp1  d0f3b_p   d0m3      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd0f3bp2  d0s3      cb0       d0f3b_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd0f3bn2  d0s3      c0        d0f3b_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd0f3bn1  d0f3b_n   d0m3      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd0f4ap1  d0f4a_p   d0s3      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd0f4ap2  d0m4      c0        d0f4a_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd0f4an2  d0m4      cb0       d0f4a_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd0f4an1  d0f4a_n   d0s3      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd0f4bp1  d0f4b_p   d0m4      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd0f4bp2  d0s4      cb0       d0f4b_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd0f4bn2  d0s4      c0        d0f4b_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd0f4bn1  d0f4b_n   d0m4      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd0f5ap1  d0f5a_p   d0s4      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd0f5ap2  d0m5      c0        d0f5a_p   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmd0f5an2  d0m5      cb0       d0f5a_n   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmd0f5an1  d0f5a_n   d0s4      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Word load window
* ------------------------------------------------------------------------------
* ck156 is sampled on ck180 and again one cycle later. Both are high in the
* second ck0 cycle after a ck156 rise, and the window then runs from the next
* ck0 rise to the ck90 rise, midway between ck156 rises. The divider delay from
* ck0 to ck156 must stay below about 0.7 ns for the first sample.

* ck156 in two steps
Xmw1ap1    w1a_p     ck156     vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmw1ap2    wm1       c180      w1a_p     vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmw1an2    wm1       cb180     w1a_n     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmw1an1    w1a_n     ck156     vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmw1bp1    w1b_p     wm1       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmw1bp2    w156      cb180     w1b_p     vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmw1bn2    w156      c180      w1b_n     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmw1bn1    w1b_n     wm1       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmw2ap1    w2a_p     w156      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmw2ap2    wm2       c180      w2a_p     vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmw2an2    wm2       cb180     w2a_n     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmw2an1    w2a_n     w156      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmw2bp1    w2b_p     wm2       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmw2bp2    w156d     cb180     w2b_p     vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmw2bn2    w156d     c180      w2b_n     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmw2bn1    w2b_n     wm2       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate and drivers, g high in the window
Xmgp1      gn        c0        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmgp2      gn        cb90      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmgp3      gn        w156      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmgp4      gn        w156d     vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmgn1      gn        c0        g_n1      vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xmgn2      g_n1      cb90      g_n2      vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xmgn3      g_n2      w156      g_n3      vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xmgn4      g_n3      w156d     vss       vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xmgn       g         gn        vss       vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xmgp       g         gn        vdd       vdd  sky130_fd_pr__pfet_01v8  w=2.52 l=0.15  ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xmgbn      gb        g         vss       vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xmgbp      gb        g         vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.89 l=0.15  ad=0.5481 as=0.5481 pd=4.36 ps=4.36

* ------------------------------------------------------------------------------
* Output latches
* ------------------------------------------------------------------------------
* A clocked inverter writes h in the load window and a second one, fed back from
* q, holds it between windows, so q is driven at all times.

* q0..q7 data in time order
Xmq0p1     q0_p      d0m5      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq0p2     h0        gb        q0_p      vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq0n2     h0        g         q0_n      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq0n1     q0_n      d0m5      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmo0n      q0        h0        vss       vss  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmo0p      q0        h0        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.96 l=0.15  ad=0.2784 as=0.2784 pd=2.5 ps=2.5
Xmh0p1     h0_p      q0        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh0p2     h0        g         h0_p      vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh0n2     h0        gb        h0_n      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh0n1     h0_n      q0        vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq1p1     q1_p      d1m4      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq1p2     h1        gb        q1_p      vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq1n2     h1        g         q1_n      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq1n1     q1_n      d1m4      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmo1n      q1        h1        vss       vss  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmo1p      q1        h1        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.96 l=0.15  ad=0.2784 as=0.2784 pd=2.5 ps=2.5
Xmh1p1     h1_p      q1        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh1p2     h1        g         h1_p      vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh1n2     h1        gb        h1_n      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh1n1     h1_n      q1        vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq2p1     q2_p      d0m4      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq2p2     h2        gb        q2_p      vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq2n2     h2        g         q2_n      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq2n1     q2_n      d0m4      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmo2n      q2        h2        vss       vss  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmo2p      q2        h2        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.96 l=0.15  ad=0.2784 as=0.2784 pd=2.5 ps=2.5
Xmh2p1     h2_p      q2        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh2p2     h2        g         h2_p      vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh2n2     h2        gb        h2_n      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh2n1     h2_n      q2        vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq3p1     q3_p      d1m3      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq3p2     h3        gb        q3_p      vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq3n2     h3        g         q3_n      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq3n1     q3_n      d1m3      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmo3n      q3        h3        vss       vss  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmo3p      q3        h3        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.96 l=0.15  ad=0.2784 as=0.2784 pd=2.5 ps=2.5
Xmh3p1     h3_p      q3        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh3p2     h3        g         h3_p      vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh3n2     h3        gb        h3_n      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh3n1     h3_n      q3        vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq4p1     q4_p      d0m3      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq4p2     h4        gb        q4_p      vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq4n2     h4        g         q4_n      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq4n1     q4_n      d0m3      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmo4n      q4        h4        vss       vss  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmo4p      q4        h4        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.96 l=0.15  ad=0.2784 as=0.2784 pd=2.5 ps=2.5
Xmh4p1     h4_p      q4        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh4p2     h4        g         h4_p      vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh4n2     h4        gb        h4_n      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh4n1     h4_n      q4        vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq5p1     q5_p      d1m2      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq5p2     h5        gb        q5_p      vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq5n2     h5        g         q5_n      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq5n1     q5_n      d1m2      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmo5n      q5        h5        vss       vss  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmo5p      q5        h5        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.96 l=0.15  ad=0.2784 as=0.2784 pd=2.5 ps=2.5
Xmh5p1     h5_p      q5        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh5p2     h5        g         h5_p      vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh5n2     h5        gb        h5_n      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh5n1     h5_n      q5        vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq6p1     q6_p      d0m2      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq6p2     h6        gb        q6_p      vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq6n2     h6        g         q6_n      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq6n1     q6_n      d0m2      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmo6n      q6        h6        vss       vss  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmo6p      q6        h6        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.96 l=0.15  ad=0.2784 as=0.2784 pd=2.5 ps=2.5
Xmh6p1     h6_p      q6        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh6p2     h6        g         h6_p      vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh6n2     h6        gb        h6_n      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh6n1     h6_n      q6        vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq7p1     q7_p      d1m1      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq7p2     h7        gb        q7_p      vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq7n2     h7        g         q7_n      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq7n1     q7_n      d1m1      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmo7n      q7        h7        vss       vss  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmo7p      q7        h7        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.96 l=0.15  ad=0.2784 as=0.2784 pd=2.5 ps=2.5
Xmh7p1     h7_p      q7        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh7p2     h7        g         h7_p      vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh7n2     h7        gb        h7_n      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh7n1     h7_n      q7        vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* q8..q15 the edges between them
Xmq8p1     q8_p      e0m4      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq8p2     h8        gb        q8_p      vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq8n2     h8        g         q8_n      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq8n1     q8_n      e0m4      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmo8n      q8        h8        vss       vss  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmo8p      q8        h8        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.96 l=0.15  ad=0.2784 as=0.2784 pd=2.5 ps=2.5
Xmh8p1     h8_p      q8        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh8p2     h8        g         h8_p      vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh8n2     h8        gb        h8_n      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh8n1     h8_n      q8        vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq9p1     q9_p      e1m4      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq9p2     h9        gb        q9_p      vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq9n2     h9        g         q9_n      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq9n1     q9_n      e1m4      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmo9n      q9        h9        vss       vss  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmo9p      q9        h9        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.96 l=0.15  ad=0.2784 as=0.2784 pd=2.5 ps=2.5
Xmh9p1     h9_p      q9        vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh9p2     h9        g         h9_p      vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh9n2     h9        gb        h9_n      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh9n1     h9_n      q9        vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq10p1    q10_p     e0m3      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq10p2    h10       gb        q10_p     vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq10n2    h10       g         q10_n     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq10n1    q10_n     e0m3      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmo10n     q10       h10       vss       vss  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmo10p     q10       h10       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.96 l=0.15  ad=0.2784 as=0.2784 pd=2.5 ps=2.5
Xmh10p1    h10_p     q10       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh10p2    h10       g         h10_p     vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh10n2    h10       gb        h10_n     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh10n1    h10_n     q10       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq11p1    q11_p     e1m3      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq11p2    h11       gb        q11_p     vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq11n2    h11       g         q11_n     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq11n1    q11_n     e1m3      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmo11n     q11       h11       vss       vss  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmo11p     q11       h11       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.96 l=0.15  ad=0.2784 as=0.2784 pd=2.5 ps=2.5
Xmh11p1    h11_p     q11       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh11p2    h11       g         h11_p     vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh11n2    h11       gb        h11_n     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh11n1    h11_n     q11       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq12p1    q12_p     e0m2      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq12p2    h12       gb        q12_p     vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq12n2    h12       g         q12_n     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq12n1    q12_n     e0m2      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmo12n     q12       h12       vss       vss  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmo12p     q12       h12       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.96 l=0.15  ad=0.2784 as=0.2784 pd=2.5 ps=2.5
Xmh12p1    h12_p     q12       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh12p2    h12       g         h12_p     vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh12n2    h12       gb        h12_n     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh12n1    h12_n     q12       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq13p1    q13_p     e1m2      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq13p2    h13       gb        q13_p     vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq13n2    h13       g         q13_n     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq13n1    q13_n     e1m2      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmo13n     q13       h13       vss       vss  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmo13p     q13       h13       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.96 l=0.15  ad=0.2784 as=0.2784 pd=2.5 ps=2.5
Xmh13p1    h13_p     q13       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh13p2    h13       g         h13_p     vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh13n2    h13       gb        h13_n     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh13n1    h13_n     q13       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq14p1    q14_p     e0m1      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq14p2    h14       gb        q14_p     vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq14n2    h14       g         q14_n     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq14n1    q14_n     e0m1      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmo14n     q14       h14       vss       vss  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmo14p     q14       h14       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.96 l=0.15  ad=0.2784 as=0.2784 pd=2.5 ps=2.5
Xmh14p1    h14_p     q14       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh14p2    h14       g         h14_p     vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh14n2    h14       gb        h14_n     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh14n1    h14_n     q14       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq15p1    q15_p     e1m1      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq15p2    h15       gb        q15_p     vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmq15n2    h15       g         q15_n     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmq15n1    q15_n     e1m1      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmo15n     q15       h15       vss       vss  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmo15p     q15       h15       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.96 l=0.15  ad=0.2784 as=0.2784 pd=2.5 ps=2.5
Xmh15p1    h15_p     q15       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh15p2    h15       g         h15_p     vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh15n2    h15       gb        h15_n     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmh15n1    h15_n     q15       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
cw_c0     c0     vss 8f
cw_cb0    cb0    vss 8f
cw_c90    c90    vss 8f
cw_cb90   cb90   vss 8f
cw_c180   c180   vss 4f
cw_cb180  cb180  vss 4f
cw_g      g      vss 8f
cw_gb     gb     vss 8f
cw_d0n    d0n    vss 1f
cw_e0n    e0n    vss 1f
cw_d1n    d1n    vss 1f
cw_e1n    e1n    vss 1f
cw_h0     h0     vss 1f
cw_h1     h1     vss 1f
cw_h2     h2     vss 1f
cw_h3     h3     vss 1f
cw_h4     h4     vss 1f
cw_h5     h5     vss 1f
cw_h6     h6     vss 1f
cw_h7     h7     vss 1f
cw_h8     h8     vss 1f
cw_h9     h9     vss 1f
cw_h10    h10    vss 1f
cw_h11    h11    vss 1f
cw_h12    h12    vss 1f
cw_h13    h13    vss 1f
cw_h14    h14    vss 1f
cw_h15    h15    vss 1f
cw_q0     q0     vss 2f
cw_q1     q1     vss 2f
cw_q2     q2     vss 2f
cw_q3     q3     vss 2f
cw_q4     q4     vss 2f
cw_q5     q5     vss 2f
cw_q6     q6     vss 2f
cw_q7     q7     vss 2f
cw_q8     q8     vss 2f
cw_q9     q9     vss 2f
cw_q10    q10    vss 2f
cw_q11    q11    vss 2f
cw_q12    q12    vss 2f
cw_q13    q13    vss 2f
cw_q14    q14    vss 2f
cw_q15    q15    vss 2f
.ends deser
