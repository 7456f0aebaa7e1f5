* WIN 11: both windows 60 us, with 20 bursts in SIG
* The timeline of channel.inc is for 30 us, so trst2 and tsample1 move by one added window and
* tsample2 and tstop by two.
.param win=3 tburst=60u
.param trst2=77.2052u tsample1=75.1532u tsample2=139.1532u tstop=139.3u
