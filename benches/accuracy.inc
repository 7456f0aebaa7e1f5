* Simulation accuracy of the channel benches, as the convergence sweep chose it
* The pair and sink gates are held only by capacitors and gates, so their charge is kept to
* reltol*|V| + vntol at every step. vntol, not reltol, sets that error below reltol 1e-6.
* gmin stays under the 1 pS default, which would leak about 0.3 pA off every held gate.
.options method=gear reltol=1e-6 vntol=1e-11 abstol=1e-14 gmin=1e-15
.param tmax=2n
* ngspice prints its counts of time points and iterations, which the run-time budget reads
.options acct
