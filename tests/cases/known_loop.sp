* Known loop for the double-injection measure: an amplifier of gain gm*Z1 behind 1 kohm into 1 pF
* The true loop gain is a*ZL/(ro + ZL), where the output impedance is as large as the load near crossover,
* so voltage injection alone reads 90 deg of margin here against the true 52 deg.
.param gm=1m r1=1meg c1=1p ro=1k rl=1meg cl=1p
.csparam gm={gm} r1={r1} c1={c1} ro={ro} rl={rl} cl={cl}
g1 n1 0 out_known 0 {gm}
r1 n1 0 {r1}
c1 n1 0 {c1}
e2 e 0 n1 0 1
ro e amp_known {ro}
rl out_known 0 {rl}
cl out_known 0 {cl}
vinj_known out_known amp_known dc 0 ac 0
iinj_known 0 amp_known dc 0 ac 0

.control
set loops = ( known )
set amps = ( amp_known )
.endc
.include benches/loop_gain.inc

.control
* EXACT LOOP GAIN
let s = j(2*pi*frequency)
let gain = gm*r1/(1 + s*r1*c1)
let load = rl/(1 + s*rl*cl)
let exact = gain*load/(ro + load)
let loop_error = vecmax(mag(loop_gain/exact - 1))
let voltage_error = vecmax(mag(tv/exact - 1))
print loop_error voltage_error
.endc
.end
