* Channel under test with its bench sources, shared by chan, zero and ripple
.include spice/kenit.sp

* TIMELINE
* RST_N is released at 0.5 us and DONE rises 10 us and two clocks later, so START at tstart is the first one that
* the sequencer takes. Its synchroniser and RST1 put the signal window at tsig (10 MHz clock), and
* the ADC samples 50 ns before each hold ends.
.param tstart=11u
.param tsig=13.2052u
.param trst2=47.2052u
.param tsample1=45.1532u
.param tsample2=79.1532u
.param tstop=79.3u

* SUPPLY, with optional ripple: 30 mV pp square wave at 3.3 MHz with 1 ns edges, one edge at tedge
.param rip=0 tedge=0
.param tripple='tedge - 0.5n - 151.515n*floor((tedge - 0.5n)/151.515n)'
vsupply vdd_dc 0 {vdd}
vripple vdd vdd_dc pulse(0 {rip} {tripple} 1n 1n 150.515n 303.03n)
ibias vdd ibias 10u

* CLOCK, RESET AND START through 50 ohm with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 500n 0 501n {vdd})
rrst rst_src rst_n 50
* early=1 adds a START 2 us after the RST_N release, which the sequencer must ignore
.param early=0
vstart start_src 0 pwl(0 0 2.5u 0 2.501u {early*vdd} 3u {early*vdd} 3.001u 0
+ {tstart} 0 {tstart+1n} {vdd} {tstart+500n} {vdd} {tstart+501n} 0)
rstart start_src start 50

* POWER-DOWN AND WINDOW LENGTH through 50 ohm: WIN code win (0 gives 30 us)
* pd_high=1 holds PD from the operating point until tpd_release, which by default lies after every run.
* With pd_high=0 PD stays low throughout.
.param win=0
.param pd_high=0 tpd_release=1
vpd pd_src 0 pwl(0 {pd_high*vdd} {tpd_release} {pd_high*vdd} {tpd_release+1n} 0)
rpd pd_src pd 50
vwin1 win1_src 0 {vdd*floor(win/2)}
rwin1 win1_src win1 50
vwin0 win0_src 0 {vdd*(win - 2*floor(win/2))}
rwin0 win0_src win0 50

* ECHO: bursts of A*exp(-alpha*tau)*sin(2*pi*f*tau) for tburst from tsig, tau restarting every 3 us, through 1 kohm
.param amp=0.15 tburst=30u
bburst vin_src 0 v = (time >= tsig && time < tsig + tburst) ?
+ amp*exp(-1e6*(time - tsig - 3u*floor((time - tsig)/3u)))*sin(2*pi*4e6*(time - tsig - 3u*floor((time - tsig)/3u))) : 0
rsrc vin_src vin 1k

* DUT with the 2 pF ADC sampling load
* The channel is taken one level below kenit so that the meter can join the dump node to the
* follower output. It reads the mirror minus sink current that the dump path carries, the figure
* that the null sets to zero.
xdut vdd 0 ibias vin vout clk rst_n start pd win1 win0 hold ref done vdump kenit_channel
vdump_meter vout vdump 0
xadc vout 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
