* Output follower into the ADC sampling load
* amp is the OTA output and out the loaded node, tied here and split by the stability bench.
.subckt follower_loop vdd vss vint ibias power_down amp out
xota vdd vss vint out amp ibias ota_out
* VOUT to vss in power-down, once the bias line has turned the output stage off. Standard-Vt and
* L=0.5 leak only pA off the held result, and the 2 pF load falls below 10 mV within 50 ns at tt.
xpd out power_down vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
cw_out out vss 20f
.ends follower_loop

.subckt follower vdd vss vint ibias power_down vout
xloop vdd vss vint ibias power_down vout vout follower_loop
.ends follower
