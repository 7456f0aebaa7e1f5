* Simulation accuracy of the power-down bench, as its own convergence sweep chose it
* Nothing switches while PD is high, so the maximum step is long. The tolerances are those of the
* channel benches, which keep the charge of the nodes that only leakage holds.
.options method=gear reltol=1e-6 vntol=1e-11 abstol=1e-14 gmin=1e-15
.param tmax=100n
.options acct
