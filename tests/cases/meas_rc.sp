meas_rc  ramp into one-resistor RC for the raw reader tests
* ==============================================================================
* meas_rc.sp  RC ramp written as binary and ascii raw
* ==============================================================================
v1  in   0  pwl(0 0 1n 1)
r1  in   out  1k
c1  out  0    1p

.control
set num_threads=1
tran 1p 5n 0 10p
write meas_rc_binary.raw v(in) v(out) i(v1)
set filetype=ascii
write meas_rc_ascii.raw v(in) v(out) i(v1)

* two plots in one file, of which the reader takes the first
set appendwrite
write meas_rc_ascii_two.raw v(in) v(out) i(v1)
write meas_rc_ascii_two.raw v(out)
set filetype=binary
write meas_rc_binary_two.raw v(in) v(out) i(v1)
write meas_rc_binary_two.raw v(out)
.endc
.end
