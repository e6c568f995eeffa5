# Detector: timestep too small in a 300-sample mismatch run

A 300-sample fixed-seed mismatch run of the detector bench at ff_hot (`signoff sim signoff/calboost.toml detector --corner ff_hot --samples 300 -j 2`) stopped in sample 55 with "Timestep too small" (trouble with node vref) at 11.03 us, as the comparator flipped on the rising ramp. The other 299 samples gave a threshold, but signoff gives the row no value once a sample fails. At that time only the tap and VREF carried an estimated wire load, and the comparator's inner nodes (o1, o2, hyst, tail, d1) had only the models' own capacitance.

Every internal node of the detector was given its wire load (1 fF on each divider and bias resistor node, on hyst and on the logic nodes, 2 fF on o1, o2, tail and d1, 3 fF on det_off and 4 fF on the bias mirror's gate line) and the new VFB port was loaded with the regulator's input gate. Sample 55 then completed. It also completed with a single 1 fF added to any one node of the old netlist, a divider node and a bias resistor node included, because any change moves the simulator's time points, so that sample alone proved nothing. The loads did not cure the stall. In `make detector-mismatch` with the loads, ss_cold and ff_hot gave 300 thresholds each, but tt sample 294 stopped the same way at 25.71 us, at the falling trip.

In both failing samples ngspice was taking the bench's largest step, 10 ns, right up to the flip. At the last accepted point the second stage had started to regenerate (o2 at 0.67 V and rising in sample 55, at 1.06 V and falling in sample 294). The next 10 ns step spanned the regeneration, which takes a few nanoseconds, and ngspice then cut the step down to 1.25e-20 s without finding a solution. A few femtofarads do not stretch the flip to anything near 10 ns, so the loads cannot keep a step from spanning it.

The bench now holds its step to 5 ns. Both failing samples complete with it (tt sample 294 at 2.5044 V, and ff_hot sample 55 on the netlist without loads at 2.4991 V, each deck run by hand in ngspice). The nominal thresholds moved by less than 0.1 mV. The loads stay, since every internal node should carry one. A sample now takes about 3.1 s instead of 1.7 s (ngspice's elapsed time, two runs at a time), which adds about 2 CPU minutes to the 90 detector samples of a CI run.

| Run | Netlist | Largest step | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| 300 samples at ff_hot | before the loads and VFB | 10 ns | | | 299 of 300 (sample 55 stopped) |
| `make detector-mismatch SIM_CORES=2` | loads, VFB loaded, 256 fF bottom speed-up capacitor | 10 ns | 299 of 300 (sample 294 stopped) | 300 of 300 | 300 of 300 |
| `make detector-mismatch SIM_CORES=2` | the same | 5 ns | 300 of 300 | 300 of 300 | 300 of 300 |
| `make detector-mismatch SIM_CORES=2` | loads, VFB loaded, 135 fF bottom speed-up capacitor | 5 ns | 300 of 300 | 300 of 300 | 300 of 300 |

The bottom speed-up capacitor was cut to 135 fF for the regulator's load on VFB between the last two runs. The last run's rising threshold, mean -3 sigma to mean +3 sigma, is 2.4802 to 2.5324 V at tt, 2.4819 to 2.5337 V at ss_cold and 2.4798 to 2.5335 V at ff_hot. The calboost detector mismatch record holds the full table.
