* HAKRO sampler offset, aperture and clock to q, kit and cells from the sign-off header and netlist
* ==============================================================================
* sampler.sp  sampler offset, aperture, integration and clock to q
* ==============================================================================
.include @HEADER@
.include @NETLIST@

.param vid   = 0
.param vprev = 0.05
.param vstep = 0
.param tstep = 1.6n
.param vamp  = 0

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}

* ------------------------------------------------------------------------------
* Four phases of a 625 MHz ring node into the clock buffers
* ------------------------------------------------------------------------------
* The ring nodes swing from 0 to about 0.6 vdd with 120 ps edges. The sampler
* under test takes the 0 degree phase, with rises at 0.8 and 2.4 ns.
vck0    rk0     0       pulse(0 {0.6*vdd} 0.74n 120p 120p 0.68n 1.6n)
vck90   rk90    0       pulse(0 {0.6*vdd} 1.14n 120p 120p 0.68n 1.6n)
vck180  rk180   0       pulse(0 {0.6*vdd} 1.54n 120p 120p 0.68n 1.6n)
vck270  rk270   0       pulse(0 {0.6*vdd} 1.94n 120p 120p 0.68n 1.6n)
xcb0    rk0     ck0     vdd     0       clk_buf
xcb90   rk90    ck90    vdd     0       clk_buf
xcb180  rk180   ck180   vdd     0       clk_buf
xcb270  rk270   ck270   vdd     0       clk_buf

* Each clock also drives a deserialiser phase pin (2.1 um nMOS, 3.15 um pMOS)
* and 12 fF of wire, as in the receiver.
.subckt phase_pin ck vdd vss
xpn     vss     ck      vss     vss     sky130_fd_pr__nfet_01v8  w=2.1   l=0.15  ad=0.609  as=0.609  pd=4.78  ps=4.78
xpp     vdd     ck      vdd     vdd     sky130_fd_pr__pfet_01v8  w=3.15  l=0.15  ad=0.9135 as=0.9135 pd=6.88  ps=6.88
cwire   ck      vss     12f
.ends phase_pin
xpin0   ck0     vdd     0       phase_pin
xpin90  ck90    vdd     0       phase_pin
xpin180 ck180   vdd     0       phase_pin
xpin270 ck270   vdd     0       phase_pin

* ------------------------------------------------------------------------------
* Inputs at the buffer's common mode
* ------------------------------------------------------------------------------
* vprev is held for the decision at 0.8 ns, then vid, with vstep added at tstep.
* vamp alternates in sign every 1.6 ns with edges midway between decisions. The
* sources have 50 ohm, so the aperture leaves out the buffer's pole, which the
* front-end response already holds.
vinp    inp_s   0       pwl(0 {@VCM@+vprev/2} 1.59n {@VCM@+vprev/2} 1.6n {@VCM@+vid/2}
+                       {tstep} {@VCM@+vid/2} {tstep+10p} {@VCM@+vid/2+vstep/2})
vinn    inn_s   0       pwl(0 {@VCM@-vprev/2} 1.59n {@VCM@-vprev/2} 1.6n {@VCM@-vid/2}
+                       {tstep} {@VCM@-vid/2} {tstep+10p} {@VCM@-vid/2-vstep/2})
valtp   inp     inp_a   pulse({-vamp/2} {vamp/2} 1.59n 20p 20p 1.58n 3.2n)
valtn   inn     inn_a   pulse({vamp/2} {-vamp/2} 1.59n 20p 20p 1.58n 3.2n)
rinp    inp_s   inp_a   50
rinn    inn_s   inn_a   50
@WIRE@

* ------------------------------------------------------------------------------
* Samplers, each q loaded by a deserialiser input and 5 fF of wire
* ------------------------------------------------------------------------------
.subckt deser_input d vdd vss
xin     vss     d       vss     vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xip     vdd     d       vdd     vdd     sky130_fd_pr__pfet_01v8  w=0.64  l=0.15  ad=0.1856 as=0.1856 pd=1.86  ps=1.86
cwire   d       vss     5f
.ends deser_input
xs0     inp     inn     ck0     d0      d0b     vdd     0       sampler
xs90    inp     inn     ck90    e0      e0b     vdd     0       sampler
xs180   inp     inn     ck180   d1      d1b     vdd     0       sampler
xs270   inp     inn     ck270   e1      e1b     vdd     0       sampler
xld0    d0      vdd     0       deser_input
xle0    e0      vdd     0       deser_input
xld1    d1      vdd     0       deser_input
xle1    e1      vdd     0       deser_input

.control
set num_threads=1
set noaskquit

* ------------------------------------------------------------------------------
* Threshold after a high and after a low decision, bisection on the input
* ------------------------------------------------------------------------------
* The decision of the rise at 0.8 ns sets the history, and that of the rise at
* 2.4 ns is read at 3.9 ns, because near its threshold the latch can take more
* than half a period to resolve at the slow corner. Results live in variables,
* because each tran opens a new plot.
set ok = 1
let vh = 0.9
set vhalf = "$&vh"
foreach before 0.05 -0.05
  alterparam vprev = $before
  set lo = -0.025
  set hi = 0.025
  alterparam vid = $lo
  reset
  tran 20p 3.9n
  let vh = v(vdd)[0] / 2
  set vhalf = "$&vh"
  meas tran qlo find v(d0) at=3.9n
  if qlo > $vhalf
    echo "error: decision high at -25 mV, threshold outside the search span"
    set ok = 0
  end
  destroy all
  alterparam vid = $hi
  reset
  tran 20p 3.9n
  meas tran qhi find v(d0) at=3.9n
  if qhi < $vhalf
    echo "error: decision low at +25 mV, threshold outside the search span"
    set ok = 0
  end
  destroy all
  repeat 7
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    alterparam vid = $mid
    reset
    tran 20p 3.9n
    meas tran qmid find v(d0) at=3.9n
    if qmid > $vhalf
      set hi = $mid
    else
      set lo = $mid
    end
    destroy all
  end
  let found = ($lo + $hi) / 2
  if $before > 0
    set after_high = "$&found"
  else
    set after_low = "$&found"
  end
end
let sampler_threshold_high_v = $after_high
let sampler_threshold_low_v = $after_low
print sampler_threshold_high_v sampler_threshold_low_v
set threshold = $after_high
alterparam vprev = 0.05

* ------------------------------------------------------------------------------
* Sampling function, bisection on the time of a small step
* ------------------------------------------------------------------------------
* After a high decision, the input steps by 100 mV around that threshold. With
* a share a of the step below the threshold before the step, the decision turns
* from high to low where a share 1 - a of the sampling function lies before it.
foreach share 0.9 0.1
  let below = $threshold - $share * 0.1
  set below = "$&below"
  alterparam vid = $below
  alterparam vstep = 0.1
  set early = @EARLY@
  set late = @LATE@
  repeat 8
    let mid = ($early + $late) / 2
    set mid = "$&mid"
    alterparam tstep = $mid
    reset
    tran 20p 3.9n
    meas tran qmid find v(d0) at=3.9n
    if qmid > $vhalf
      set early = $mid
    else
      set late = $mid
    end
    destroy all
  end
  let found = ($early + $late) / 2
  if $share > 0.5
    set t10 = "$&found"
  else
    set t90 = "$&found"
  end
end
let sampler_t10_s = $t10
let sampler_t90_s = $t90
print sampler_t10_s sampler_t90_s

* ------------------------------------------------------------------------------
* Input pair transconductance at the threshold, and the clock edge
* ------------------------------------------------------------------------------
alterparam vid = $threshold
alterparam vstep = 0
reset
save v(ck0) v(d0) @m.xs0.xmin1.msky130_fd_pr__nfet_01v8_lvt[gm]
tran 5p 3n
meas tran sampler_clock_s when v(ck0)=$vhalf rise=2
let gm_in = @m.xs0.xmin1.msky130_fd_pr__nfet_01v8_lvt[gm]
meas tran sampler_gm_int integ gm_in from=$t10 to=$t90
destroy all

* ------------------------------------------------------------------------------
* Clock to q, input alternating by 150 mV around the threshold
* ------------------------------------------------------------------------------
alterparam vprev = $threshold
alterparam vamp = 0.15
reset
tran 20p 4.6n
meas tran tck2 when v(ck0)=$vhalf rise=2
meas tran tck3 when v(ck0)=$vhalf rise=3
meas tran tq2 when v(d0)=$vhalf cross=1 from=2.2n
meas tran tq3 when v(d0)=$vhalf cross=1 from=3.8n
let cq2 = tq2 - tck2
let cq3 = tq3 - tck3
let sampler_clk_to_q_s = cq2
if cq3 > cq2
  let sampler_clk_to_q_s = cq3
end
print sampler_clk_to_q_s

if $ok = 0
  echo "error: sampler search failed"
end
quit
.endc
.end
