* ==============================================================================
* deser.sp  deserialiser word order and timing testbench
* ==============================================================================
.include $ROOT/cells/clk_roots.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vdes  vdes  0  {vdd}

* ------------------------------------------------------------------------------
* Four phases at 625 MHz through the clock buffers' output resistance
* ------------------------------------------------------------------------------
vck0    cks0    0  pulse(0 {vdd} 1.0n 50p 50p 0.75n 1.6n)
rck0    cks0    ck0    200
vck90   cks90   0  pulse(0 {vdd} 1.4n 50p 50p 0.75n 1.6n)
rck90   cks90   ck90   200
vck180  cks180  0  pulse(0 {vdd} 1.8n 50p 50p 0.75n 1.6n)
rck180  cks180  ck180  200
vck270  cks270  0  pulse(0 {vdd} 2.2n 50p 50p 0.75n 1.6n)
rck270  cks270  ck270  200

* ------------------------------------------------------------------------------
* Sample streams, each edge 0.2 ns after its sampler's clock rise
* ------------------------------------------------------------------------------
* d0 and d1 carry PRBS7 data bits in turn and e0 and e1 a second PRBS7. The
* last 16 samples of each stream alternate so that every q bit toggles.
vd0   sd0  0  pwl(
+ 0 0 1.200n 0 1.250n {vdd} 2.800n {vdd} 2.850n 0 4.400n 0 4.450n {vdd}
+ 9.200n {vdd} 9.250n 0 12.400n 0 12.450n {vdd} 15.600n {vdd} 15.650n 0
+ 18.800n 0 18.850n {vdd} 20.400n {vdd} 20.450n 0 22.000n 0 22.050n {vdd}
+ 23.600n {vdd} 23.650n 0 25.200n 0 25.250n {vdd} 26.800n {vdd} 26.850n 0
+ 28.400n 0 28.450n {vdd} 39.600n {vdd} 39.650n 0 49.200n 0 49.250n {vdd}
+ 50.800n {vdd} 50.850n 0 58.800n 0 58.850n {vdd} 62.000n {vdd} 62.050n 0
+ 68.400n 0 68.450n {vdd} 70.000n {vdd} 70.050n 0 71.600n 0 71.650n {vdd}
+ 73.200n {vdd} 73.250n 0 78.000n 0 78.050n {vdd} 84.400n {vdd} 84.450n 0
+ 87.600n 0 87.650n {vdd} 89.200n {vdd} 89.250n 0 97.200n 0 97.250n {vdd}
+ 103.600n {vdd} 103.650n 0 110.000n 0 110.050n {vdd})
rd0   sd0  d0  1k
ve0   se0  0  pwl(
+ 0 0 3.200n 0 3.250n {vdd} 8.000n {vdd} 8.050n 0 9.600n 0 9.650n {vdd}
+ 14.400n {vdd} 14.450n 0 17.600n 0 17.650n {vdd} 20.800n {vdd} 20.850n 0
+ 24.000n 0 24.050n {vdd} 25.600n {vdd} 25.650n 0 27.200n 0 27.250n {vdd}
+ 28.800n {vdd} 28.850n 0 30.400n 0 30.450n {vdd} 32.000n {vdd} 32.050n 0
+ 33.600n 0 33.650n {vdd} 44.800n {vdd} 44.850n 0 54.400n 0 54.450n {vdd}
+ 56.000n {vdd} 56.050n 0 64.000n 0 64.050n {vdd} 67.200n {vdd} 67.250n 0
+ 73.600n 0 73.650n {vdd} 75.200n {vdd} 75.250n 0 76.800n 0 76.850n {vdd}
+ 78.400n {vdd} 78.450n 0 83.200n 0 83.250n {vdd} 89.600n {vdd} 89.650n 0
+ 97.600n 0 97.650n {vdd} 104.000n {vdd} 104.050n 0 110.400n 0
+ 110.450n {vdd})
re0   se0  e0  1k
vd1   sd1  0  pwl(
+ 0 0 2.000n 0 2.050n {vdd} 6.800n {vdd} 6.850n 0 8.400n 0 8.450n {vdd}
+ 10.000n {vdd} 10.050n 0 11.600n 0 11.650n {vdd} 13.200n {vdd} 13.250n 0
+ 16.400n 0 16.450n {vdd} 24.400n {vdd} 24.450n 0 26.000n 0 26.050n {vdd}
+ 27.600n {vdd} 27.650n 0 34.000n 0 34.050n {vdd} 38.800n {vdd} 38.850n 0
+ 43.600n 0 43.650n {vdd} 45.200n {vdd} 45.250n 0 48.400n 0 48.450n {vdd}
+ 50.000n {vdd} 50.050n 0 53.200n 0 53.250n {vdd} 56.400n {vdd} 56.450n 0
+ 58.000n 0 58.050n {vdd} 61.200n {vdd} 61.250n 0 62.800n 0 62.850n {vdd}
+ 64.400n {vdd} 64.450n 0 66.000n 0 66.050n {vdd} 69.200n {vdd} 69.250n 0
+ 70.800n 0 70.850n {vdd} 77.200n {vdd} 77.250n 0 78.800n 0 78.850n {vdd}
+ 82.000n {vdd} 82.050n 0 86.800n 0 86.850n {vdd} 90.000n {vdd} 90.050n 0
+ 98.000n 0 98.050n {vdd} 104.400n {vdd} 104.450n 0 110.800n 0
+ 110.850n {vdd})
rd1   sd1  d1  1k
ve1   se1  0  pwl(
+ 0 0 2.400n 0 2.450n {vdd} 4.000n {vdd} 4.050n 0 7.200n 0 7.250n {vdd}
+ 12.000n {vdd} 12.050n 0 13.600n 0 13.650n {vdd} 15.200n {vdd} 15.250n 0
+ 16.800n 0 16.850n {vdd} 18.400n {vdd} 18.450n 0 21.600n 0 21.650n {vdd}
+ 29.600n {vdd} 29.650n 0 31.200n 0 31.250n {vdd} 32.800n {vdd} 32.850n 0
+ 39.200n 0 39.250n {vdd} 44.000n {vdd} 44.050n 0 48.800n 0 48.850n {vdd}
+ 50.400n {vdd} 50.450n 0 53.600n 0 53.650n {vdd} 55.200n {vdd} 55.250n 0
+ 58.400n 0 58.450n {vdd} 61.600n {vdd} 61.650n 0 63.200n 0 63.250n {vdd}
+ 66.400n {vdd} 66.450n 0 68.000n 0 68.050n {vdd} 69.600n {vdd} 69.650n 0
+ 71.200n 0 71.250n {vdd} 74.400n {vdd} 74.450n 0 76.000n 0 76.050n {vdd}
+ 82.400n {vdd} 82.450n 0 84.000n 0 84.050n {vdd} 87.200n {vdd} 87.250n 0
+ 98.400n 0 98.450n {vdd} 104.800n {vdd} 104.850n 0 111.200n 0
+ 111.250n {vdd})
re1   se1  e1  1k

* ------------------------------------------------------------------------------
* Divider and deserialiser
* ------------------------------------------------------------------------------
xdiv  ck0 ck312 ck156 ck78 ck156_local vdd 0 clk_div
xdut  d0 e0 d1 e1 ck0 ck90 ck180 ck270 ck156_local q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdes 0 deser
cwl   ck156_local 0 10f

* ------------------------------------------------------------------------------
* Loads, the logic's flop inputs and their route
* ------------------------------------------------------------------------------
* Each q sees the D input of a sky130_fd_sc_hd__dfrtp_1 (its first inverter)
* and 15 fF of route to the logic.
.subckt flop_d d vdd vss
xdn dn d vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp dn d vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends flop_d

xfq0   q0   vdd 0 flop_d
xfq1   q1   vdd 0 flop_d
xfq2   q2   vdd 0 flop_d
xfq3   q3   vdd 0 flop_d
xfq4   q4   vdd 0 flop_d
xfq5   q5   vdd 0 flop_d
xfq6   q6   vdd 0 flop_d
xfq7   q7   vdd 0 flop_d
xfq8   q8   vdd 0 flop_d
xfq9   q9   vdd 0 flop_d
xfq10  q10  vdd 0 flop_d
xfq11  q11  vdd 0 flop_d
xfq12  q12  vdd 0 flop_d
xfq13  q13  vdd 0 flop_d
xfq14  q14  vdd 0 flop_d
xfq15  q15  vdd 0 flop_d

crq0   q0   0   15f
crq1   q1   0   15f
crq2   q2   0   15f
crq3   q3   0   15f
crq4   q4   0   15f
crq5   q5   0   15f
crq6   q6   0   15f
crq7   q7   0   15f
crq8   q8   0   15f
crq9   q9   0   15f
crq10  q10  0   15f
crq11  q11  0   15f
crq12  q12  0   15f
crq13  q13  0   15f
crq14  q14  0   15f
crq15  q15  0   15f

* the logic's clock-tree roots on the divided clocks
vlogic vlogic 0 {vdd}
xroots ck312 ck156 ck78 vlogic 0 clk_roots

.control
set num_threads=1
set noaskquit
tran 20p 117.2n
let vh = v(vdd)[0] / 2

* ------------------------------------------------------------------------------
* Expected samples, index m taken at the m-th rise of the stream's phase clock
* ------------------------------------------------------------------------------
* xall holds d0, d1, e0 and e1 in blocks of 72 samples. Bit b of the word comes
* from block sel[b] at offset pos[b] from the word's first sample.
compose xall values 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1
compose sel values 0 1 0 1 0 1 0 1 2 3 2 3 2 3 2 3
compose pos values 0 0 1 1 2 2 3 3 0 0 1 1 2 2 3 3
* ------------------------------------------------------------------------------
* Word check at every ck156 rise and 2.5 ns either side
* ------------------------------------------------------------------------------
* The word seen at the ck156 rise that follows ck0 rise n holds samples n-6 to
* n-3. Setup and hold are taken from each q change to the ck156 rises around it.
let errors = 0
let words = 0
let setup = 1
let hold = 1
let latest = 0
meas tran trise when v(ck156)=$&vh rise=1 td=20n
let tr = trise
let tprev = 0
while tr < 107.2n
  let first = floor((tr - 1.0n - 0.05n) / 1.6n) - 6
  let tb = tr - 2.5n
  let ta = tr + 2.5n
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let idx = sel[$b] * 72 + first + pos[$b]
    let want = xall[idx]
    meas tran vb find v(q$b) at=$&tb
    meas tran vr find v(q$b) at=$&tr
    meas tran va find v(q$b) at=$&ta
    let bad = ((vb gt vh) ne want) + ((vr gt vh) ne want) + ((va gt vh) ne want)
    if bad > 0
      let errors = errors + 1
    end
    if tprev > 0
      let tc = 1
      meas tran tc when v(q$b)=$&vh cross=1 td=$&tprev
      if tc < tr
        if tr - tc < setup
          let setup = tr - tc
        end
        if tc - tprev < hold
          let hold = tc - tprev
        end
        if tc - tprev > latest
          let latest = tc - tprev
        end
      end
    end
  end
  let words = words + 1
  let tprev = tr
  meas tran tnext when v(ck156)=$&vh rise=1 td=$&ta
  let tr = tnext
end

* ------------------------------------------------------------------------------
* Supply current of the deserialiser
* ------------------------------------------------------------------------------
meas tran ides avg i(vdes) from=40n to=91.2n

* ------------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------------
if words > 10
  if setup < 1
    let deser_errors = errors
    let deser_words = words
    let deser_setup_ns = setup * 1e9
    let deser_hold_ns = hold * 1e9
    let deser_delay_ns = latest * 1e9
    let deser_ma = -ides * 1000
    print deser_errors
    print deser_words
    print deser_setup_ns
    print deser_hold_ns
    print deser_delay_ns
    print deser_ma
  end
end
.endc
.end

