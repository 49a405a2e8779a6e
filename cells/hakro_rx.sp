* ==============================================================================
* hakro_rx.sp  receive lane top level
* ==============================================================================
.subckt hakro_rx pad_p pad_n iref en band4 band3 band2 band1 band0
+ fine6 fine5 fine4 fine3 fine2 fine1 fine0 pup pdn kp1 kp0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ ck312 ck156 ck78 vdd vss

* ------------------------------------------------------------------------------
* Input and bias
* ------------------------------------------------------------------------------
xterm  pad_p pad_n rx_term
xbias  iref nbias pbias vgn vgp vdd vss rx_bias
xamp   pad_p pad_n amp_p amp_n vgn vgp nbias pbias vdd vss rx_amp
xbuf   amp_p amp_n smp_p smp_n vdd vss rx_buf

* ------------------------------------------------------------------------------
* Ring and clock buffers
* ------------------------------------------------------------------------------
xring  en band4 band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+      pup pdn kp1 kp0 nbias p0 p45 p90 p135 p180 p225 p270 p315 vdd vss ring
xcb0   p0   ck0   vdd vss clk_buf
xcb45  p45  ck45  vdd vss clk_buf
xcb90  p90  ck90  vdd vss clk_buf
xcb135 p135 ck135 vdd vss clk_buf
xcb180 p180 ck180 vdd vss clk_buf
xcb225 p225 ck225 vdd vss clk_buf
xcb270 p270 ck270 vdd vss clk_buf
xcb315 p315 ck315 vdd vss clk_buf

* ------------------------------------------------------------------------------
* Samplers
* ------------------------------------------------------------------------------
xsd0   smp_p smp_n ck0   d0 d0b vdd vss sampler
xse0   smp_p smp_n ck90  e0 e0b vdd vss sampler
xsd1   smp_p smp_n ck180 d1 d1b vdd vss sampler
xse1   smp_p smp_n ck270 e1 e1b vdd vss sampler

* ------------------------------------------------------------------------------
* Deserialiser and divider
* ------------------------------------------------------------------------------
* The deserialiser takes the divider's local ck156, which the logic does not load.
xdes   d0 e0 d1 e1 ck0 ck90 ck180 ck270 ck156_local
+      q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss deser
xdiv   ck0 ck312 ck156 ck78 ck156_local vdd vss clk_div

* ------------------------------------------------------------------------------
* Logic inputs on q
* ------------------------------------------------------------------------------
* Each q carries the D input of a sky130_fd_sc_hd__dfrtp_1 (its first inverter)
* and 15 fF of route to the logic, which the lane runs outside ngspice.
xfqn0   fq0   q0   vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqp0   fq0   q0   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqn1   fq1   q1   vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqp1   fq1   q1   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqn2   fq2   q2   vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqp2   fq2   q2   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqn3   fq3   q3   vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqp3   fq3   q3   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqn4   fq4   q4   vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqp4   fq4   q4   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqn5   fq5   q5   vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqp5   fq5   q5   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqn6   fq6   q6   vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqp6   fq6   q6   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqn7   fq7   q7   vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqp7   fq7   q7   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqn8   fq8   q8   vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqp8   fq8   q8   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqn9   fq9   q9   vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqp9   fq9   q9   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqn10  fq10  q10  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqp10  fq10  q10  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqn11  fq11  q11  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqp11  fq11  q11  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqn12  fq12  q12  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqp12  fq12  q12  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqn13  fq13  q13  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqp13  fq13  q13  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqn14  fq14  q14  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqp14  fq14  q14  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqn15  fq15  q15  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfqp15  fq15  q15  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

cw_q0   q0    vss 15f
cw_q1   q1    vss 15f
cw_q2   q2    vss 15f
cw_q3   q3    vss 15f
cw_q4   q4    vss 15f
cw_q5   q5    vss 15f
cw_q6   q6    vss 15f
cw_q7   q7    vss 15f
cw_q8   q8    vss 15f
cw_q9   q9    vss 15f
cw_q10  q10   vss 15f
cw_q11  q11   vss 15f
cw_q12  q12   vss 15f
cw_q13  q13   vss 15f
cw_q14  q14   vss 15f
cw_q15  q15   vss 15f

* ------------------------------------------------------------------------------
* Odd-phase dummy loads
* ------------------------------------------------------------------------------
* the 45, 135, 225 and 315 degree buffers carry the load of a sampler phase
xld45  ck45  vdd vss clk_load
xld135 ck135 vdd vss clk_load
xld225 ck225 vdd vss clk_load
xld315 ck315 vdd vss clk_load

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_amp_p  amp_p  vss 10f
cw_amp_n  amp_n  vss 10f
cw_smp_p  smp_p  vss 25f
cw_smp_n  smp_n  vss 25f
cw_ck0    ck0    vss 12f
cw_ck90   ck90   vss 12f
cw_ck180  ck180  vss 12f
cw_ck270  ck270  vss 12f
cw_d0     d0     vss 5f
cw_e0     e0     vss 5f
cw_d1     d1     vss 5f
cw_e1     e1     vss 5f
cw_ck156  ck156_local vss 10f
.ends hakro_rx
