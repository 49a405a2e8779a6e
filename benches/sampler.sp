* ==============================================================================
* sampler.sp  sampler offset and clock-to-q testbench
* ==============================================================================

.param vid = 0
.param vamp = 0
.param vcm = 0.89

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vsmp  vsmp  0  {vdd}

* 625 MHz clock, first rise at 0.4 ns, through the clock buffer's output resistance
vclk  clks  0  pulse(0 {vdd} 0.4n 50p 50p 0.75n 1.6n)
rclk  clks  clk  200

* Inputs at the buffer's lowest output common mode over the corners (ss, 125 C)
* and its output resistance. The square wave steps between samples and is zero
* except in the clock-to-q run.
vinp  inps  0  pulse({vcm+vid/2-vamp/2} {vcm+vid/2+vamp/2} 0 50p 50p 1.55n 3.2n)
vinn  inns  0  pulse({vcm-vid/2+vamp/2} {vcm-vid/2-vamp/2} 0 50p 50p 1.55n 3.2n)
rinp  inps  inp  1k
rinn  inns  inn  1k

* ------------------------------------------------------------------------------
* Sampler under test, q loaded by the deserialiser input
* ------------------------------------------------------------------------------
xdut  inp inn clk q qb vsmp 0 sampler

* Replica of the deserialiser's d0 input, its input inverter and first clocked
* inverter, whose master is open whenever d0 changes. It stands in for the whole
* deserialiser, which would multiply the run time of the mismatch samples. cw_d
* is the top level's wire from the sampler to the deserialiser.
.subckt d0_input d vdd vss
xin  dn  d    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip  dn  d    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xfp1 fp  dn   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xfp2 m1  vss  fp   vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xfn2 m1  vdd  fn   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfn1 fn  dn   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_d  d   vss 5f
cw_dn dn  vss 1f
.ends d0_input
xload q vdd 0 d0_input

.control
set num_threads=1
set noaskquit

* ------------------------------------------------------------------------------
* Bisection on the differential input
* ------------------------------------------------------------------------------
* Each trial holds the input for five clocks and reads the decision 0.4 ns after
* the fifth rise. Results are kept in variables because every tran opens a plot.
set vhalf = 0.9
set ok = 1
set lo = -0.06
set hi = 0.06

alterparam vid = $lo
reset
tran 2p 7.4n
let vh = v(vdd)[0] / 2
set vhalf = "$&vh"
meas tran qlo find v(q) at=7.2n
if qlo > $vhalf
  echo "error: decision is high at -60 mV, offset outside the search span"
  set ok = 0
end
destroy all

alterparam vid = $hi
reset
tran 2p 7.4n
meas tran qhi find v(q) at=7.2n
if qhi < $vhalf
  echo "error: decision is low at +60 mV, offset outside the search span"
  set ok = 0
end
destroy all

repeat 11
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam vid = $mid
  reset
  tran 2p 7.4n
  meas tran qmid find v(q) at=7.2n
  if qmid > $vhalf
    set hi = $mid
  else
    set lo = $mid
  end
  destroy all
end
let offset = ($lo + $hi) / 2
set offset = "$&offset"

* ------------------------------------------------------------------------------
* Clock to q at the smallest eye the lane allows (150 mV), alternating polarity
* ------------------------------------------------------------------------------
if $ok = 1
  alterparam vid = 0
  alterparam vamp = 0.15
  reset
  tran 2p 9n
  meas tran tclk4 when v(clk)=$vhalf rise=4
  meas tran tclk5 when v(clk)=$vhalf rise=5
  let t4 = tclk4
  let t5 = tclk5
  meas tran tq4 when v(q)=$vhalf cross=1 td=$&t4
  meas tran tq5 when v(q)=$vhalf cross=1 td=$&t5
  let cq4 = tq4 - tclk4
  let cq5 = tq5 - tclk5
  meas tran ismp avg i(vsmp) from=2.0n to=8.4n
  let worst = cq4
  if cq5 > worst
    let worst = cq5
  end
  if worst > 1.6e-9
    echo "error: q did not follow the alternating input"
    set ok = 0
  end
end

* ------------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------------
if $ok = 1
  let offset_mv = abs($offset) * 1000
  let offset_signed_mv = $offset * 1000
  let clk_to_q_ps = worst * 1e12
  let sampler_ua = -ismp * 1e6
  print offset_mv
  print offset_signed_mv
  print clk_to_q_ps
  print sampler_ua
end
.endc
.end
