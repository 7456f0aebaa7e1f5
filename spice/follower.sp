* Output follower into the ADC sampling load
* amp is the OTA output and out the loaded node, tied here and split by the stability bench.
.subckt follower_loop vdd vss vint ibias amp out
xota vdd vss vint out amp ibias ota_out
cw_out out vss 20f
.ends follower_loop

.subckt follower vdd vss vint ibias vout
xloop vdd vss vint ibias vout vout follower_loop
.ends follower
