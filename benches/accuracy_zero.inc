* Simulation accuracy of the zero-input runs, as their own convergence sweep chose it
* With no echo nothing needs the 2 ns step of the bursts, so only the maximum step differs from
* benches/accuracy.inc. The held gates' charge is kept to reltol*|V| + vntol as there.
.options method=gear reltol=1e-6 vntol=1e-11 abstol=1e-14 gmin=1e-15
.param tmax=10n
* ngspice prints its counts of time points and iterations, which the run-time budget reads
.options acct
