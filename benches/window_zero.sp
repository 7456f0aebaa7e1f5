* kenit window_zero: the zero bench in the 60 us window
.include benches/zero.sp
.include benches/window_long.inc
.end
