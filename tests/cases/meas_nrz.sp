meas_nrz  NRZ through RC with a resistive supply load
* ==============================================================================
* meas_nrz.sp  NRZ and supply current for the eye and energy tests
* ==============================================================================

* ------------------------------------------------------------------------------
* Data 1101 0011 1000 1010, 800 ps bits from 1 ns
* ------------------------------------------------------------------------------
vdata  src  0  pwl(
+  0.00n  0.15
+  2.57n  0.15
+  2.63n -0.15
+  3.37n -0.15
+  3.43n  0.15
+  4.17n  0.15
+  4.23n -0.15
+  5.77n -0.15
+  5.83n  0.15
+  8.17n  0.15
+  8.23n -0.15
+ 10.57n -0.15
+ 10.63n  0.15
+ 11.37n  0.15
+ 11.43n -0.15
+ 12.17n -0.15
+ 12.23n  0.15
+ 12.97n  0.15
+ 13.03n -0.15 )
rdata  src  out  50
cdata  out  0    0.4p

* ------------------------------------------------------------------------------
* Supply, 1 mA
* ------------------------------------------------------------------------------
vdd    vdd  0    1.8
rload  vdd  0    1.8k

.control
set num_threads=1
tran 1p 14n 0 5p
write meas_nrz.raw v(out) i(vdd)
.endc
.end
