* ==============================================================================
* channel.sp  coupled RLGC model of three package lanes
* ==============================================================================
* Pins are the six near-end conductors, then the six far-end ones. They lie side
* by side in pin order, so a1n-vp and vn-a2p are the lane-to-lane neighbours.

* ------------------------------------------------------------------------------
* One coupled section of all six conductors
* ------------------------------------------------------------------------------
.subckt channel_section n1 n2 n3 n4 n5 n6 m1 m2 m3 m4 m5 m6
+ len=1 scale=1 lo=0.333n co=0.133p
+ ra=2 rb=10 lb=0.8n rc=2.5 lc=0.025n
+ gr1=301k gc1=1.33f gr2=20.1k gc2=1.33f
+ kl_pair=0.2 kc_pair=0.1 kl_lane=0.3 kc_lane=0.05

* skin effect
* The resistance rises from ra||rb||rc at DC towards ra as the two R-L
* branches open, which follows the square-root law over the band of the fit.
ra1  n1  s1  {ra*len}
rb1  n1  b1  {rb*len}
lb1  b1  s1  {lb*len}
rc1  n1  c1  {rc*len}
lc1  c1  s1  {lc*len}

ra2  n2  s2  {ra*len}
rb2  n2  b2  {rb*len}
lb2  b2  s2  {lb*len}
rc2  n2  c2  {rc*len}
lc2  c2  s2  {lc*len}

ra3  n3  s3  {ra*len}
rb3  n3  b3  {rb*len}
lb3  b3  s3  {lb*len}
rc3  n3  c3  {rc*len}
lc3  c3  s3  {lc*len}

ra4  n4  s4  {ra*len}
rb4  n4  b4  {rb*len}
lb4  b4  s4  {lb*len}
rc4  n4  c4  {rc*len}
lc4  c4  s4  {lc*len}

ra5  n5  s5  {ra*len}
rb5  n5  b5  {rb*len}
lb5  b5  s5  {lb*len}
rc5  n5  c5  {rc*len}
lc5  c5  s5  {lc*len}

ra6  n6  s6  {ra*len}
rb6  n6  b6  {rb*len}
lb6  b6  s6  {lb*len}
rc6  n6  c6  {rc*len}
lc6  c6  s6  {lc*len}

* series inductance
* Self inductance is raised and ground capacitance lowered by the pair coupling
* so that each pair's odd mode keeps lo and co.
l1  s1  m1  {scale*len*lo/(1-kl_pair)}
l2  s2  m2  {scale*len*lo/(1-kl_pair)}
l3  s3  m3  {scale*len*lo/(1-kl_pair)}
l4  s4  m4  {scale*len*lo/(1-kl_pair)}
l5  s5  m5  {scale*len*lo/(1-kl_pair)}
l6  s6  m6  {scale*len*lo/(1-kl_pair)}

k12  l1  l2  {kl_pair}
k23  l2  l3  {kl_lane}
k34  l3  l4  {kl_pair}
k45  l4  l5  {kl_lane}
k56  l5  l6  {kl_pair}

* shunt capacitance
cg1   m1  0   {scale*len*co*(1-2*kc_pair)}
cg2   m2  0   {scale*len*co*(1-2*kc_pair)}
cg3   m3  0   {scale*len*co*(1-2*kc_pair)}
cg4   m4  0   {scale*len*co*(1-2*kc_pair)}
cg5   m5  0   {scale*len*co*(1-2*kc_pair)}
cg6   m6  0   {scale*len*co*(1-2*kc_pair)}

cm12  m1  m2  {scale*len*co*kc_pair}
cm23  m2  m3  {scale*len*co*kc_lane}
cm34  m3  m4  {scale*len*co*kc_pair}
cm45  m4  m5  {scale*len*co*kc_lane}
cm56  m5  m6  {scale*len*co*kc_pair}

* dielectric loss
* Two R-C branches give a conductance close to proportional to frequency.
rd1a  m1    d1a  {gr1/len}
cd1a  d1a  0     {gc1*len}
rd1b  m1    d1b  {gr2/len}
cd1b  d1b  0     {gc2*len}

rd2a  m2    d2a  {gr1/len}
cd2a  d2a  0     {gc1*len}
rd2b  m2    d2b  {gr2/len}
cd2b  d2b  0     {gc2*len}

rd3a  m3    d3a  {gr1/len}
cd3a  d3a  0     {gc1*len}
rd3b  m3    d3b  {gr2/len}
cd3b  d3b  0     {gc2*len}

rd4a  m4    d4a  {gr1/len}
cd4a  d4a  0     {gc1*len}
rd4b  m4    d4b  {gr2/len}
cd4b  d4b  0     {gc2*len}

rd5a  m5    d5a  {gr1/len}
cd5a  d5a  0     {gc1*len}
rd5b  m5    d5b  {gr2/len}
cd5b  d5b  0     {gc2*len}

rd6a  m6    d6a  {gr1/len}
cd6a  d6a  0     {gc1*len}
rd6b  m6    d6b  {gr2/len}
cd6b  d6b  0     {gc2*len}
.ends channel_section

* ------------------------------------------------------------------------------
* Whole channel
* ------------------------------------------------------------------------------
.subckt channel a1p a1n vp vn a2p a2n b1p b1n wp wn b2p b2n
+ pkg_mm=30 pkg_lumped=0.75 die_r=6.67 kl_lane=0.473 kc_lane=0.02

* die_r is set for 4 dB of victim loss at 625 MHz, and kl_lane for -26 dB of
* far-end crosstalk from each aggressor. The ladder keeps pkg_lumped of the
* package delay, where the coupling acts, and the T lines carry the rest.

* on-die coplanar line, per mm
.param die_lo  = 0.333n
.param die_co  = 0.133p
.param die_ra  = {2.0*die_r}
.param die_rb  = {10.0*die_r}
.param die_lb  = {0.798n*die_r}
.param die_rc  = {2.5*die_r}
.param die_lc  = {0.0249n*die_r}
.param die_gr1 = 301k
.param die_gc1 = 1.33f
.param die_gr2 = 20.1k
.param die_gc2 = 1.33f

* package trace, per mm
.param pkg_lo  = 0.308n
.param pkg_co  = 0.123p
.param pkg_ra  = 1.025
.param pkg_rb  = 0.1477
.param pkg_lb  = 0.235n
.param pkg_rc  = 0.4432
.param pkg_lc  = 0.0588n
.param pkg_gr1 = 81.4k
.param pkg_gc1 = 4.91f
.param pkg_gr2 = 5.43k
.param pkg_gc2 = 4.91f
.param pkg_ps  = 6.16p

* coupling within each pair
.param kl_pair = 0.2
.param kc_pair = 0.1

* pad and ESD, near die
cpad_a1p  a1p  0  200f
cpad_a1n  a1n  0  200f
cpad_vp   vp   0  200f
cpad_vn   vn   0  200f
cpad_a2p  a2p  0  200f
cpad_a2n  a2n  0  200f

* on-die line, near die
xdn1 a1p a1n vp vn a2p a2n dn1 dn2 dn3 dn4 dn5 dn6 channel_section
+ len=1.5 lo={die_lo} co={die_co}
+ ra={die_ra} rb={die_rb} lb={die_lb} rc={die_rc} lc={die_lc}
+ gr1={die_gr1} gc1={die_gc1} gr2={die_gr2} gc2={die_gc2}
+ kl_pair={kl_pair} kc_pair={kc_pair} kl_lane={kl_lane} kc_lane={kc_lane}
xdn2 dn1 dn2 dn3 dn4 dn5 dn6 pn1 pn2 pn3 pn4 pn5 pn6 channel_section
+ len=1.5 lo={die_lo} co={die_co}
+ ra={die_ra} rb={die_rb} lb={die_lb} rc={die_rc} lc={die_lc}
+ gr1={die_gr1} gc1={die_gc1} gr2={die_gr2} gc2={die_gc2}
+ kl_pair={kl_pair} kc_pair={kc_pair} kl_lane={kl_lane} kc_lane={kc_lane}

* package trace, lossy part
xpk1 pn1 pn2 pn3 pn4 pn5 pn6 pa1 pa2 pa3 pa4 pa5 pa6 channel_section
+ len={pkg_mm/5} scale={pkg_lumped} lo={pkg_lo} co={pkg_co}
+ ra={pkg_ra} rb={pkg_rb} lb={pkg_lb} rc={pkg_rc} lc={pkg_lc}
+ gr1={pkg_gr1} gc1={pkg_gc1} gr2={pkg_gr2} gc2={pkg_gc2}
+ kl_pair={kl_pair} kc_pair={kc_pair} kl_lane={kl_lane} kc_lane={kc_lane}
xpk2 pa1 pa2 pa3 pa4 pa5 pa6 pb1 pb2 pb3 pb4 pb5 pb6 channel_section
+ len={pkg_mm/5} scale={pkg_lumped} lo={pkg_lo} co={pkg_co}
+ ra={pkg_ra} rb={pkg_rb} lb={pkg_lb} rc={pkg_rc} lc={pkg_lc}
+ gr1={pkg_gr1} gc1={pkg_gc1} gr2={pkg_gr2} gc2={pkg_gc2}
+ kl_pair={kl_pair} kc_pair={kc_pair} kl_lane={kl_lane} kc_lane={kc_lane}
xpk3 pb1 pb2 pb3 pb4 pb5 pb6 pc1 pc2 pc3 pc4 pc5 pc6 channel_section
+ len={pkg_mm/5} scale={pkg_lumped} lo={pkg_lo} co={pkg_co}
+ ra={pkg_ra} rb={pkg_rb} lb={pkg_lb} rc={pkg_rc} lc={pkg_lc}
+ gr1={pkg_gr1} gc1={pkg_gc1} gr2={pkg_gr2} gc2={pkg_gc2}
+ kl_pair={kl_pair} kc_pair={kc_pair} kl_lane={kl_lane} kc_lane={kc_lane}
xpk4 pc1 pc2 pc3 pc4 pc5 pc6 pd1 pd2 pd3 pd4 pd5 pd6 channel_section
+ len={pkg_mm/5} scale={pkg_lumped} lo={pkg_lo} co={pkg_co}
+ ra={pkg_ra} rb={pkg_rb} lb={pkg_lb} rc={pkg_rc} lc={pkg_lc}
+ gr1={pkg_gr1} gc1={pkg_gc1} gr2={pkg_gr2} gc2={pkg_gc2}
+ kl_pair={kl_pair} kc_pair={kc_pair} kl_lane={kl_lane} kc_lane={kc_lane}
xpk5 pd1 pd2 pd3 pd4 pd5 pd6 pe1 pe2 pe3 pe4 pe5 pe6 channel_section
+ len={pkg_mm/5} scale={pkg_lumped} lo={pkg_lo} co={pkg_co}
+ ra={pkg_ra} rb={pkg_rb} lb={pkg_lb} rc={pkg_rc} lc={pkg_lc}
+ gr1={pkg_gr1} gc1={pkg_gc1} gr2={pkg_gr2} gc2={pkg_gc2}
+ kl_pair={kl_pair} kc_pair={kc_pair} kl_lane={kl_lane} kc_lane={kc_lane}

* package trace, pure delay
* rel=10 lets the T lines set far fewer breakpoints. A 400 ns run with three
* drivers took a third of the CPU time that the default took.
t1  pe1  0  fn1  0  z0=50  td={(1-pkg_lumped)*pkg_mm*pkg_ps}  rel=10
t2  pe2  0  fn2  0  z0=50  td={(1-pkg_lumped)*pkg_mm*pkg_ps}  rel=10
t3  pe3  0  fn3  0  z0=50  td={(1-pkg_lumped)*pkg_mm*pkg_ps}  rel=10
t4  pe4  0  fn4  0  z0=50  td={(1-pkg_lumped)*pkg_mm*pkg_ps}  rel=10
t5  pe5  0  fn5  0  z0=50  td={(1-pkg_lumped)*pkg_mm*pkg_ps}  rel=10
t6  pe6  0  fn6  0  z0=50  td={(1-pkg_lumped)*pkg_mm*pkg_ps}  rel=10

* on-die line, far die
xdf1 fn1 fn2 fn3 fn4 fn5 fn6 df1 df2 df3 df4 df5 df6 channel_section
+ len=1.5 lo={die_lo} co={die_co}
+ ra={die_ra} rb={die_rb} lb={die_lb} rc={die_rc} lc={die_lc}
+ gr1={die_gr1} gc1={die_gc1} gr2={die_gr2} gc2={die_gc2}
+ kl_pair={kl_pair} kc_pair={kc_pair} kl_lane={kl_lane} kc_lane={kc_lane}
xdf2 df1 df2 df3 df4 df5 df6 b1p b1n wp wn b2p b2n channel_section
+ len=1.5 lo={die_lo} co={die_co}
+ ra={die_ra} rb={die_rb} lb={die_lb} rc={die_rc} lc={die_lc}
+ gr1={die_gr1} gc1={die_gc1} gr2={die_gr2} gc2={die_gc2}
+ kl_pair={kl_pair} kc_pair={kc_pair} kl_lane={kl_lane} kc_lane={kc_lane}

* pad and ESD, far die
cpad_b1p  b1p  0  200f
cpad_b1n  b1n  0  200f
cpad_wp   wp   0  200f
cpad_wn   wn   0  200f
cpad_b2p  b2p  0  200f
cpad_b2n  b2n  0  200f
.ends channel
