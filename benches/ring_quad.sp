ring_quad  sampler clock phase spacing
* ==============================================================================
* ring_quad.sp  sampler clock phase spacing
* ==============================================================================
.include $ROOT/cells/clk_load.sp

* ------------------------------------------------------------------------------
* Supply, reference and enable
* ------------------------------------------------------------------------------
vsup    vdd     0       {vdd}
vringb  vddrb   0       {vdd}
vbufb   vddbb   0       {vdd}
iref    vdd     nbias   50u
xmref   nbias   nbias   0     0  sky130_fd_pr__nfet_01v8  w=5  l=0.5  ad=1.45  as=1.45  pd=10.6  ps=10.6
ven     en_src  0       pwl(0 0 1n 0 1.05n {vdd})
ren     en_src  en      1k

* ------------------------------------------------------------------------------
* Code levels
* ------------------------------------------------------------------------------
rhi     vdd     hi      1k
rlo     lo      0       1k

* ------------------------------------------------------------------------------
* Rings: band 0, band 15 and band 31, all at fine 64
* ------------------------------------------------------------------------------
xra  en lo lo lo lo lo hi lo lo lo lo lo lo lo lo lo lo nbias
+    a0 a45 a90 a135 a180 a225 a270 a315 vdd 0 ring
xrb  en lo hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo nbias
+    b0 b45 b90 b135 b180 b225 b270 b315 vddrb 0 ring
xrc  en hi hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo nbias
+    c0 c45 c90 c135 c180 c225 c270 c315 vdd 0 ring

* ------------------------------------------------------------------------------
* Clock buffers, each loaded by a sampler phase
* ------------------------------------------------------------------------------
xba0    a0    ka0    vdd  0  clk_buf
xba45   a45   ka45   vdd  0  clk_buf
xba90   a90   ka90   vdd  0  clk_buf
xba135  a135  ka135  vdd  0  clk_buf
xba180  a180  ka180  vdd  0  clk_buf
xba225  a225  ka225  vdd  0  clk_buf
xba270  a270  ka270  vdd  0  clk_buf
xba315  a315  ka315  vdd  0  clk_buf
xbb0    b0    kb0    vddbb 0  clk_buf
xbb45   b45   kb45   vddbb 0  clk_buf
xbb90   b90   kb90   vddbb 0  clk_buf
xbb135  b135  kb135  vddbb 0  clk_buf
xbb180  b180  kb180  vddbb 0  clk_buf
xbb225  b225  kb225  vddbb 0  clk_buf
xbb270  b270  kb270  vddbb 0  clk_buf
xbb315  b315  kb315  vddbb 0  clk_buf
xbc0    c0    kc0    vdd  0  clk_buf
xbc45   c45   kc45   vdd  0  clk_buf
xbc90   c90   kc90   vdd  0  clk_buf
xbc135  c135  kc135  vdd  0  clk_buf
xbc180  c180  kc180  vdd  0  clk_buf
xbc225  c225  kc225  vdd  0  clk_buf
xbc270  c270  kc270  vdd  0  clk_buf
xbc315  c315  kc315  vdd  0  clk_buf
xla0    ka0    vdd  0  clk_load
xla45   ka45   vdd  0  clk_load
xla90   ka90   vdd  0  clk_load
xla135  ka135  vdd  0  clk_load
xla180  ka180  vdd  0  clk_load
xla225  ka225  vdd  0  clk_load
xla270  ka270  vdd  0  clk_load
xla315  ka315  vdd  0  clk_load
xlb0    kb0    vddbb  0  clk_load
xlb45   kb45   vddbb  0  clk_load
xlb90   kb90   vddbb  0  clk_load
xlb135  kb135  vddbb  0  clk_load
xlb180  kb180  vddbb  0  clk_load
xlb225  kb225  vddbb  0  clk_load
xlb270  kb270  vddbb  0  clk_load
xlb315  kb315  vddbb  0  clk_load
xlc0    kc0    vdd  0  clk_load
xlc45   kc45   vdd  0  clk_load
xlc90   kc90   vdd  0  clk_load
xlc135  kc135  vdd  0  clk_load
xlc180  kc180  vdd  0  clk_load
xlc225  kc225  vdd  0  clk_load
xlc270  kc270  vdd  0  clk_load
xlc315  kc315  vdd  0  clk_load

.control
set num_threads=1
save i(vringb) i(vbufb) v(vdd) v(ka0) v(ka90) v(ka180) v(ka270) v(kb0) v(kb90) v(kb180) v(kb270) v(kc0) v(kc90) v(kc180) v(kc270)
option method=gear
tran 5p 26n 0 10p
meas tran iring avg i(vringb) from=12n to=26n
meas tran ibuf avg i(vbufb) from=12n to=26n
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
meas tran trise trig v(kb0) val=$&low rise=8 targ v(kb0) val=$&high rise=8
meas tran tfall trig v(kb0) val=$&high fall=8 targ v(kb0) val=$&low fall=8
let ring_ma = -1000 * iring
let clk_buf_ma = -1000 * ibuf
let clk_rise_ps = 1e12 * trise
let clk_fall_ps = 1e12 * tfall
print ring_ma clk_buf_ma clk_rise_ps clk_fall_ps
set wr_singlescale
wrdata ring_quad.txt v(ka0) v(ka90) v(ka180) v(ka270) v(kb0) v(kb90) v(kb180) v(kb270) v(kc0) v(kc90) v(kc180) v(kc270)
.endc
.end
