ring_start  start from the operating point and from a supply ramp
* ==============================================================================
* ring_start.sp  ring start-up after enable
* ==============================================================================
.include $ROOT/cells/clk_load.sp

* ------------------------------------------------------------------------------
* Supplies: steady (a) and ramped from 0 in 1 ns (b)
* ------------------------------------------------------------------------------
vsa     vdda    0       {vdd}
vsb     srcb    0       pwl(0 0 1n {vdd})
rsb     srcb    vddb    0.5

* ------------------------------------------------------------------------------
* Bias: one rx_bias and 50 uA reference for each ring, as in the receiver
* ------------------------------------------------------------------------------
irefa0   vdda   irefa0   50u
xbiasa0  irefa0   nbiasa0  pbiasa0  vgna0  vgpa0  vdda  0  rx_bias
irefa1   vdda   irefa1   50u
xbiasa1  irefa1   nbiasa1  pbiasa1  vgna1  vgpa1  vdda  0  rx_bias
irefa2   vdda   irefa2   50u
xbiasa2  irefa2   nbiasa2  pbiasa2  vgna2  vgpa2  vdda  0  rx_bias
irefa3   vdda   irefa3   50u
xbiasa3  irefa3   nbiasa3  pbiasa3  vgna3  vgpa3  vdda  0  rx_bias
irefb0   vddb   irefb0   pwl(0 0 1n 50u)
xbiasb0  irefb0   nbiasb0  pbiasb0  vgnb0  vgpb0  vddb  0  rx_bias
irefb1   vddb   irefb1   pwl(0 0 1n 50u)
xbiasb1  irefb1   nbiasb1  pbiasb1  vgnb1  vgpb1  vddb  0  rx_bias
irefb2   vddb   irefb2   pwl(0 0 1n 50u)
xbiasb2  irefb2   nbiasb2  pbiasb2  vgnb2  vgpb2  vddb  0  rx_bias
irefb3   vddb   irefb3   pwl(0 0 1n 50u)
xbiasb3  irefb3   nbiasb3  pbiasb3  vgnb3  vgpb3  vddb  0  rx_bias

* ------------------------------------------------------------------------------
* Enable edges at 2 ns (a) and 4 ns (b)
* ------------------------------------------------------------------------------
vena    ensa    0       pwl(0 0 2n 0 2.05n {vdd})
rena    ensa    ena     1k
venb    ensb    0       pwl(0 0 4n 0 4.05n {vdd})
renb    ensb    enb     1k

* ------------------------------------------------------------------------------
* Code levels
* ------------------------------------------------------------------------------
rhia    vdda    hia     1k
rloa    loa     0       1k
rhib    vddb    hib     1k
rlob    lob     0       1k
* ------------------------------------------------------------------------------
* Rings: band 0 and 31, fine 0 and 127, on each supply
* ------------------------------------------------------------------------------
* band 0, fine 0
xra0  ena loa loa loa loa loa loa loa loa loa loa loa loa loa loa loa loa nbiasa0
+    a0_0 a0_45 a0_90 a0_135 a0_180 a0_225 a0_270 a0_315 vdda 0 ring
* band 0, fine 127
xra1  ena loa loa loa loa loa hia hia hia hia hia hia hia loa loa loa loa nbiasa1
+    a1_0 a1_45 a1_90 a1_135 a1_180 a1_225 a1_270 a1_315 vdda 0 ring
* band 31, fine 0
xra2  ena hia hia hia hia hia loa loa loa loa loa loa loa loa loa loa loa nbiasa2
+    a2_0 a2_45 a2_90 a2_135 a2_180 a2_225 a2_270 a2_315 vdda 0 ring
* band 31, fine 127
xra3  ena hia hia hia hia hia hia hia hia hia hia hia hia loa loa loa loa nbiasa3
+    a3_0 a3_45 a3_90 a3_135 a3_180 a3_225 a3_270 a3_315 vdda 0 ring
* band 0, fine 0
xrb0  enb lob lob lob lob lob lob lob lob lob lob lob lob lob lob lob lob nbiasb0
+    b0_0 b0_45 b0_90 b0_135 b0_180 b0_225 b0_270 b0_315 vddb 0 ring
* band 0, fine 127
xrb1  enb lob lob lob lob lob hib hib hib hib hib hib hib lob lob lob lob nbiasb1
+    b1_0 b1_45 b1_90 b1_135 b1_180 b1_225 b1_270 b1_315 vddb 0 ring
* band 31, fine 0
xrb2  enb hib hib hib hib hib lob lob lob lob lob lob lob lob lob lob lob nbiasb2
+    b2_0 b2_45 b2_90 b2_135 b2_180 b2_225 b2_270 b2_315 vddb 0 ring
* band 31, fine 127
xrb3  enb hib hib hib hib hib hib hib hib hib hib hib hib lob lob lob lob nbiasb3
+    b3_0 b3_45 b3_90 b3_135 b3_180 b3_225 b3_270 b3_315 vddb 0 ring

* ------------------------------------------------------------------------------
* Clock buffers, each loaded by a sampler phase
* ------------------------------------------------------------------------------
xba0_0    a0_0    ka0_0    vdda  0  clk_buf
xba0_45   a0_45   ka0_45   vdda  0  clk_buf
xba0_90   a0_90   ka0_90   vdda  0  clk_buf
xba0_135  a0_135  ka0_135  vdda  0  clk_buf
xba0_180  a0_180  ka0_180  vdda  0  clk_buf
xba0_225  a0_225  ka0_225  vdda  0  clk_buf
xba0_270  a0_270  ka0_270  vdda  0  clk_buf
xba0_315  a0_315  ka0_315  vdda  0  clk_buf
xba1_0    a1_0    ka1_0    vdda  0  clk_buf
xba1_45   a1_45   ka1_45   vdda  0  clk_buf
xba1_90   a1_90   ka1_90   vdda  0  clk_buf
xba1_135  a1_135  ka1_135  vdda  0  clk_buf
xba1_180  a1_180  ka1_180  vdda  0  clk_buf
xba1_225  a1_225  ka1_225  vdda  0  clk_buf
xba1_270  a1_270  ka1_270  vdda  0  clk_buf
xba1_315  a1_315  ka1_315  vdda  0  clk_buf
xba2_0    a2_0    ka2_0    vdda  0  clk_buf
xba2_45   a2_45   ka2_45   vdda  0  clk_buf
xba2_90   a2_90   ka2_90   vdda  0  clk_buf
xba2_135  a2_135  ka2_135  vdda  0  clk_buf
xba2_180  a2_180  ka2_180  vdda  0  clk_buf
xba2_225  a2_225  ka2_225  vdda  0  clk_buf
xba2_270  a2_270  ka2_270  vdda  0  clk_buf
xba2_315  a2_315  ka2_315  vdda  0  clk_buf
xba3_0    a3_0    ka3_0    vdda  0  clk_buf
xba3_45   a3_45   ka3_45   vdda  0  clk_buf
xba3_90   a3_90   ka3_90   vdda  0  clk_buf
xba3_135  a3_135  ka3_135  vdda  0  clk_buf
xba3_180  a3_180  ka3_180  vdda  0  clk_buf
xba3_225  a3_225  ka3_225  vdda  0  clk_buf
xba3_270  a3_270  ka3_270  vdda  0  clk_buf
xba3_315  a3_315  ka3_315  vdda  0  clk_buf
xbb0_0    b0_0    kb0_0    vddb  0  clk_buf
xbb0_45   b0_45   kb0_45   vddb  0  clk_buf
xbb0_90   b0_90   kb0_90   vddb  0  clk_buf
xbb0_135  b0_135  kb0_135  vddb  0  clk_buf
xbb0_180  b0_180  kb0_180  vddb  0  clk_buf
xbb0_225  b0_225  kb0_225  vddb  0  clk_buf
xbb0_270  b0_270  kb0_270  vddb  0  clk_buf
xbb0_315  b0_315  kb0_315  vddb  0  clk_buf
xbb1_0    b1_0    kb1_0    vddb  0  clk_buf
xbb1_45   b1_45   kb1_45   vddb  0  clk_buf
xbb1_90   b1_90   kb1_90   vddb  0  clk_buf
xbb1_135  b1_135  kb1_135  vddb  0  clk_buf
xbb1_180  b1_180  kb1_180  vddb  0  clk_buf
xbb1_225  b1_225  kb1_225  vddb  0  clk_buf
xbb1_270  b1_270  kb1_270  vddb  0  clk_buf
xbb1_315  b1_315  kb1_315  vddb  0  clk_buf
xbb2_0    b2_0    kb2_0    vddb  0  clk_buf
xbb2_45   b2_45   kb2_45   vddb  0  clk_buf
xbb2_90   b2_90   kb2_90   vddb  0  clk_buf
xbb2_135  b2_135  kb2_135  vddb  0  clk_buf
xbb2_180  b2_180  kb2_180  vddb  0  clk_buf
xbb2_225  b2_225  kb2_225  vddb  0  clk_buf
xbb2_270  b2_270  kb2_270  vddb  0  clk_buf
xbb2_315  b2_315  kb2_315  vddb  0  clk_buf
xbb3_0    b3_0    kb3_0    vddb  0  clk_buf
xbb3_45   b3_45   kb3_45   vddb  0  clk_buf
xbb3_90   b3_90   kb3_90   vddb  0  clk_buf
xbb3_135  b3_135  kb3_135  vddb  0  clk_buf
xbb3_180  b3_180  kb3_180  vddb  0  clk_buf
xbb3_225  b3_225  kb3_225  vddb  0  clk_buf
xbb3_270  b3_270  kb3_270  vddb  0  clk_buf
xbb3_315  b3_315  kb3_315  vddb  0  clk_buf
xla0_0    ka0_0    vdda  0  clk_load
xla0_45   ka0_45   vdda  0  clk_load
xla0_90   ka0_90   vdda  0  clk_load
xla0_135  ka0_135  vdda  0  clk_load
xla0_180  ka0_180  vdda  0  clk_load
xla0_225  ka0_225  vdda  0  clk_load
xla0_270  ka0_270  vdda  0  clk_load
xla0_315  ka0_315  vdda  0  clk_load
xla1_0    ka1_0    vdda  0  clk_load
xla1_45   ka1_45   vdda  0  clk_load
xla1_90   ka1_90   vdda  0  clk_load
xla1_135  ka1_135  vdda  0  clk_load
xla1_180  ka1_180  vdda  0  clk_load
xla1_225  ka1_225  vdda  0  clk_load
xla1_270  ka1_270  vdda  0  clk_load
xla1_315  ka1_315  vdda  0  clk_load
xla2_0    ka2_0    vdda  0  clk_load
xla2_45   ka2_45   vdda  0  clk_load
xla2_90   ka2_90   vdda  0  clk_load
xla2_135  ka2_135  vdda  0  clk_load
xla2_180  ka2_180  vdda  0  clk_load
xla2_225  ka2_225  vdda  0  clk_load
xla2_270  ka2_270  vdda  0  clk_load
xla2_315  ka2_315  vdda  0  clk_load
xla3_0    ka3_0    vdda  0  clk_load
xla3_45   ka3_45   vdda  0  clk_load
xla3_90   ka3_90   vdda  0  clk_load
xla3_135  ka3_135  vdda  0  clk_load
xla3_180  ka3_180  vdda  0  clk_load
xla3_225  ka3_225  vdda  0  clk_load
xla3_270  ka3_270  vdda  0  clk_load
xla3_315  ka3_315  vdda  0  clk_load
xlb0_0    kb0_0    vddb  0  clk_load
xlb0_45   kb0_45   vddb  0  clk_load
xlb0_90   kb0_90   vddb  0  clk_load
xlb0_135  kb0_135  vddb  0  clk_load
xlb0_180  kb0_180  vddb  0  clk_load
xlb0_225  kb0_225  vddb  0  clk_load
xlb0_270  kb0_270  vddb  0  clk_load
xlb0_315  kb0_315  vddb  0  clk_load
xlb1_0    kb1_0    vddb  0  clk_load
xlb1_45   kb1_45   vddb  0  clk_load
xlb1_90   kb1_90   vddb  0  clk_load
xlb1_135  kb1_135  vddb  0  clk_load
xlb1_180  kb1_180  vddb  0  clk_load
xlb1_225  kb1_225  vddb  0  clk_load
xlb1_270  kb1_270  vddb  0  clk_load
xlb1_315  kb1_315  vddb  0  clk_load
xlb2_0    kb2_0    vddb  0  clk_load
xlb2_45   kb2_45   vddb  0  clk_load
xlb2_90   kb2_90   vddb  0  clk_load
xlb2_135  kb2_135  vddb  0  clk_load
xlb2_180  kb2_180  vddb  0  clk_load
xlb2_225  kb2_225  vddb  0  clk_load
xlb2_270  kb2_270  vddb  0  clk_load
xlb2_315  kb2_315  vddb  0  clk_load
xlb3_0    kb3_0    vddb  0  clk_load
xlb3_45   kb3_45   vddb  0  clk_load
xlb3_90   kb3_90   vddb  0  clk_load
xlb3_135  kb3_135  vddb  0  clk_load
xlb3_180  kb3_180  vddb  0  clk_load
xlb3_225  kb3_225  vddb  0  clk_load
xlb3_270  kb3_270  vddb  0  clk_load
xlb3_315  kb3_315  vddb  0  clk_load

.control
set num_threads=1
save v(a0_0) v(a0_45) v(a0_90) v(a0_135) v(a0_180) v(a0_225) v(a0_270) v(a0_315) v(a1_0) v(a1_45) v(a1_90) v(a1_135) v(a1_180) v(a1_225) v(a1_270) v(a1_315) v(a2_0) v(a2_45) v(a2_90) v(a2_135) v(a2_180) v(a2_225) v(a2_270) v(a2_315) v(a3_0) v(a3_45) v(a3_90) v(a3_135) v(a3_180) v(a3_225) v(a3_270) v(a3_315) v(b0_0) v(b0_45) v(b0_90) v(b0_135) v(b0_180) v(b0_225) v(b0_270) v(b0_315) v(b1_0) v(b1_45) v(b1_90) v(b1_135) v(b1_180) v(b1_225) v(b1_270) v(b1_315) v(b2_0) v(b2_45) v(b2_90) v(b2_135) v(b2_180) v(b2_225) v(b2_270) v(b2_315) v(b3_0) v(b3_45) v(b3_90) v(b3_135) v(b3_180) v(b3_225) v(b3_270) v(b3_315)
option method=gear
tran 5p 22n 0 10p
set wr_singlescale
wrdata ring_start.txt v(a0_0)-v(a0_180) v(a0_225)-v(a0_45) v(a0_90)-v(a0_270) v(a0_315)-v(a0_135) v(a1_0)-v(a1_180) v(a1_225)-v(a1_45) v(a1_90)-v(a1_270) v(a1_315)-v(a1_135) v(a2_0)-v(a2_180) v(a2_225)-v(a2_45) v(a2_90)-v(a2_270) v(a2_315)-v(a2_135) v(a3_0)-v(a3_180) v(a3_225)-v(a3_45) v(a3_90)-v(a3_270) v(a3_315)-v(a3_135) v(b0_0)-v(b0_180) v(b0_225)-v(b0_45) v(b0_90)-v(b0_270) v(b0_315)-v(b0_135) v(b1_0)-v(b1_180) v(b1_225)-v(b1_45) v(b1_90)-v(b1_270) v(b1_315)-v(b1_135) v(b2_0)-v(b2_180) v(b2_225)-v(b2_45) v(b2_90)-v(b2_270) v(b2_315)-v(b2_135) v(b3_0)-v(b3_180) v(b3_225)-v(b3_45) v(b3_90)-v(b3_270) v(b3_315)-v(b3_135)
.endc
.end
