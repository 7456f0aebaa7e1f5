# Sequencer counted extra clock edges under d_cosim

## What was seen
The first channel run at tt put the signal window at 4.90 us instead of 5.20 us and made it 24.9 us long instead of 30 us. HOLD was low at both ADC samples. The same compiled sequencer gave a 30 us window when its deck ran with a 10 ns time step and no maximum step, and went wrong again with `.tran 2n ... 0 5n`.

## Cause
A debug module that printed every rising clock edge seen by Icarus showed pairs of edges about 0.5 ns apart on roughly one clock in four. ngspice had taken a time step past the adc_bridge threshold, passed the edge to Icarus, then rejected the step and went back. Icarus cannot go back in time, so it saw the clock fall and rise again, and the counter took both edges.

## Fix
The d_cosim wrapper (rtl/sequencer_cosim.sv) passes clk, rst_n and start through a 2 ns inertial delay, which swallows any pulse shorter than that. The synthesisable sequencer is unchanged. With the delay, the window starts at 5.2052 us and lasts 30.000 us for `.tran 10n`, `.tran 2n ... 0 5n` and `.tran 1n ... 0 1n` alike. The benches' timeline (benches/channel.inc) includes the 2 ns.

## A related report
A rippled run at tt printed `Error: time reversal (1.12037e-05->1.120366821e-05) in Icarus Shim VPI!` and finished with sensible figures. The Icarus shim of ngspice prints this when ngspice rejects a step that Icarus has already simulated past, here by 32 ps, and then waits until ngspice catches up. Because the sequencer's inputs pass the 2 ns inertial delay, a reversal this short cannot change what the sequencer sees. The ripple bench takes such reports out of its logs and notes them on stderr, and fails a run on any reversal longer than 1 ns.
