# Detector: timestep too small at the hysteresis snap

ngspice stopped with "Timestep too small" (trouble at node VREF) at the moment the comparator switched. It happened first at tt with the source-side hysteresis switch, and again, after the switch had moved to the drain side, in one of 30 mismatch samples at ff_hot (sample 7) on the falling ramp. In both versions the switch gate was driven from the buffered logic, so the positive-feedback loop from o1 through the second stage and two inverters back to o1 closed within a few tens of picoseconds. A smaller maximum timestep also got that sample through, but it would cost CPU time in every CI run, so it was not taken then. A later 300-sample run needed it after all (failure note on the 300-sample stall), and the bench now holds its step to 5 ns.

The switch gate now takes o2, the second-stage output, which slews at the 2 uA of its current source, so the feedback builds up over nanoseconds. With that change, 30 mismatch samples at each of tt, ss_cold and ff_hot and 14 runs at corner crossings completed without a convergence failure.
