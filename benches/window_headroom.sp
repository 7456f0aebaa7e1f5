* kenit window_headroom: the headroom bench in the 60 us window at its full scale
.include benches/headroom.sp
.include benches/window_long.inc

* 106 mV takes in the energy of 150 mV in 30 us
.param amp=0.106
.end
