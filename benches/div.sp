* ==============================================================================
* div.sp  clock divider start-up testbench
* ==============================================================================
.include $ROOT/cells/clk_roots.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vdd1  vdd1  0  {vdd}

* the fifth divider powers up from zero with its clock already running
vdd5  vdd5  0  pwl(0 0 10n {vdd})

* ------------------------------------------------------------------------------
* Clocks at 625 MHz through the clock buffer's output resistance
* ------------------------------------------------------------------------------
vcka  cka  0  pulse(0 {vdd} 0.4n 50p 50p 0.75n 1.6n)
vckb  ckb  0  pulse({vdd} 0 0.4n 50p 50p 0.75n 1.6n)
rck1  cka  ck1  200
rck2  cka  ck2  200
rck3  cka  ck3  200
rck4  ckb  ck4  200
rck5  cka  ck5  200

* ------------------------------------------------------------------------------
* Dividers under test
* ------------------------------------------------------------------------------
* 1 from the operating point, on its own supply for the current
xdiv1 ck1 a312 a156 a78 l156a vdd1 0 clk_div
* 2 and 3 forced into opposite, inconsistent input and output states
xdiv2 ck2 b312 b156 b78 l156b vdd 0 clk_div
xdiv3 ck3 c312 c156 c78 l156c vdd 0 clk_div
* 4 with every stage node at mid-rail and the clock starting high
xdiv4 ck4 d312 d156 d78 l156d vdd 0 clk_div
* 5 from a supply ramp
xdiv5 ck5 e312 e156 e78 l156e vdd5 0 clk_div

.ic v(xdiv2.q1)=0 v(xdiv2.q2)=0 v(xdiv2.q3)=0
.ic v(xdiv2.x1)=0 v(xdiv2.x2)=0 v(xdiv2.x3)=0
.ic v(xdiv3.q1)={vdd} v(xdiv3.q2)={vdd} v(xdiv3.q3)={vdd}
.ic v(xdiv3.x1)={vdd} v(xdiv3.x2)={vdd} v(xdiv3.x3)={vdd}
.ic v(xdiv4.q1)={vdd/2} v(xdiv4.q2)={vdd/2} v(xdiv4.q3)={vdd/2}
.ic v(xdiv4.x1)={vdd/2} v(xdiv4.x2)={vdd/2} v(xdiv4.x3)={vdd/2}
.ic v(xdiv4.y1)={vdd/2} v(xdiv4.y2)={vdd/2} v(xdiv4.y3)={vdd/2}

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* The logic's clock-tree roots on the ports, each on its divider's supply
xra a312 a156 a78 vdd 0 clk_roots
xrb b312 b156 b78 vdd 0 clk_roots
xrc c312 c156 c78 vdd 0 clk_roots
xrd d312 d156 d78 vdd 0 clk_roots
xre e312 e156 e78 vdd5 0 clk_roots

* The deserialiser's word window on the local ck156, with its route
.subckt window in vdd vss
xwn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cw  in  vss 10f
.ends window
xwa l156a vdd1 0 window
xwb l156b vdd  0 window
xwc l156c vdd  0 window
xwd l156d vdd  0 window
xwe l156e vdd5 0 window

.control
set num_threads=1
set noaskquit
tran 20p 112n
let vhalf = v(vdd)[0] / 2

* ------------------------------------------------------------------------------
* Periods over four cycles of each output after 30 ns
* ------------------------------------------------------------------------------
let ok = 1
let checked = 0
foreach unit a b c d e
  foreach out 312 156 78
    let t1 = 0
    let t5 = 0
    meas tran t1 when v($unit$out)=$&vhalf rise=1 td=30n
    meas tran t5 when v($unit$out)=$&vhalf rise=5 td=30n
    let period = (t5 - t1) / 4
    let expect = 1.6e-9 * floor(625 / $out)
    if abs(period - expect) > 0.01 * expect
      echo "error: divider $unit output $out period $&period, expected $&expect"
      let ok = 0
    end
    let checked = checked + 1
  end
  * the deserialiser's local ck156
  let t1 = 0
  let t5 = 0
  meas tran t1 when v(l156$unit)=$&vhalf rise=1 td=30n
  meas tran t5 when v(l156$unit)=$&vhalf rise=5 td=30n
  let period = (t5 - t1) / 4
  if abs(period - 6.4e-9) > 0.064e-9
    echo "error: divider $unit local ck156 period $&period, expected 6.4e-9"
    let ok = 0
  end
  let checked = checked + 1
end

* ------------------------------------------------------------------------------
* Current of the divider that started from the operating point
* ------------------------------------------------------------------------------
meas tran idiv avg i(vdd1) from=40n to=104n

if checked = 20
  let div_ok = ok
  let div_ma = -idiv * 1000
  print div_ok
  print div_ma
end
.endc
.end
