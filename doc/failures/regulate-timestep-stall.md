# Regulate bench: timestep too small at S1's substrate pnp

**Symptom.** The regulate deck stopped with "Timestep too small" (trouble with xdut.xpump.xq1, the pnpMPA under S1, emitter on VDD and base on its well W1) in a CI run on a clean clone: at ss_cold and 1.08 V at 3.98447 us, and at ss_cold and 1.32 V at 1.57109 us. The deck then held its step to 1 ns, with gmin at 1e-11 S, 100 iterations a time point and abstol at 0.1 nA. Every row of the two runs (reg_level, reg_load_step, reg_ringing, and reg_overshoot at ss_cold) was left without a value, and with reg_overshoot failing at ss_cold without the fault, signoff's fault check could not count the compensation fault as caught. The same stalls came back at the same times in runs on this machine: ngspice's time points do not change from one machine to the other, so a stall is a property of the deck, its settings and the netlist, not of the host.

**What the stall is.** At each stall a booster edge (the window logic's done signal switching) had just cut the step, and ngspice went on cutting it down to about 1e-21 s, where the time itself can no longer advance in double precision. The pnp is not near a bias where its model turns over: W1 sat at about 2.1 V, with both junctions reversed. ngspice names the pnp because its convergence test (read in its bjtconv.c) is the one that keeps failing: it asks that the base and collector currents predicted from the last iteration's conductances agree with those computed, within reltol of the current plus abstol, and in a transient those currents include the charge current of the 181 fF well junction, whose companion conductance grows as C/h when the step h shrinks. Once a time point fails a few times, the shorter steps only make that test harder to pass. Which time point first fails depends on every time point before it, so any change to a tolerance, the step limit or the netlist (a wire load, a device size) moves the stalls to other runs. The cause of the first failure, at a normal step, was not found.

**What was tried.** Each run below is the regulate deck at the named corner and supply (`signoff sim signoff/calboost.toml regulate --corner CORNER`, or its run folder rerun by hand in ngspice with a shorter stop where a stop is named). A run that passes one stall point can stop at another, so only the whole set of runs tells.

| Settings | Runs | Result |
|---|---|---|
| step 1 ns, gmin 1e-11, abstol 0.1 nA (the deck in that CI run) | ss_cold 1.32 V to 1.75 us | stopped at 1.571 us |
| the same, with the well resistor's shunt at 1e12 Ohm | ss_cold 1.32 V to 1.75 us | stopped at 1.431 us |
| the same, reltol 1e-3 | ss_cold 1.32 V to 1.75 us | stopped at 110 ns |
| the same, each alone: no step limit, abstol 1 pA, trtol 1, gmin 1e-10 | ss_cold 1.32 V to 1.75 us | each passed |
| step 1 ns, gmin 1e-10, abstol 0.1 nA | the seven whole-deck runs of the regulated rows | stopped at tt 1.32 V (1.64262 us) and at tt 1.2 V, 27 C (2.48316 us); the other five finished |
| the same, compensation fault | tt 1.32 V to 1.6 us | stopped at 1.40 us |
| step 1 ns, gmin 1e-10, abstol 1 nA | the seven whole-deck runs, and the fault's three wake runs | stopped at ff_hot 1.32 V (2.92254 us); the other nine finished |
| step 1 ns, gmin 1e-10, abstol 10 nA | the seven whole-deck runs | stopped at ss_cold 1.08 V (2.96459 us, at XQ1D, the pnp on N1) and ss_cold 1.32 V (1.99064 us); the other five were stopped before they finished |
| step 0.1 ns (the print step, as every other bench), gmin and abstol at the kit's 1e-12 | the seven whole-deck runs and the three wake runs of reg_overshoot_wake | stopped at ss_cold 1.32 V (3.32529 us); the other nine finished |

reltol 1e-3 was not taken: it stopped sooner, and would loosen every figure of the deck. No one setting kept every run going, and each change moved the stalls rather than removing them.

**Fix.** The regulate bench is now a command bench (`python/regulate.py`). It runs the deck with its own settings (step 1 ns, gmin 1e-10, abstol 1 nA), and when ngspice stops it with timestep too small it runs the whole deck again from the start with the next setting: the kit's tolerances with a 0.1 ns step, then gmin 1e-10 and abstol 1 nA with a 0.1 ns step. Any other ngspice failure, or a stop in all three, fails the run, and the run must reach its stop_at. Each setting holds the figures to the same accuracy, three decades or more below the microamperes and millivolts that they are read in: at the five points where the first two settings both finished, tt at 1.08, 1.2 and 1.32 V, ss_cold and ff_hot at 1.08 V, the figures agree within 3.2 ns of rise time (ss_cold 1.08 V: 0.41955 against 0.42276 us), 0.2 mV of level and peak, and 0.004 points of the load-step dip (tt 1.08 V: 3.297 against 3.300%). The command prints sim_attempt, the setting that gave the figures, beside them, so a record shows where a fallback was used.

Run through `signoff sim signoff/calboost.toml regulate` with these attempts, the ten runs of the regulated rows all gave their figures: nine at the first attempt, and ff_hot at 1.32 V at the second, after the first stopped at 2.92254 us as above. Its second attempt gave the figures of the 0.1 ns run in the table, to the last digit printed (peak 2.9100 V, level 2.8674 V, ringing 5.74%), and the first attempts gave those of the 1 ns, 1 nA runs: the deck as the command composes it, each attempt in a fresh ngspice, takes the same time points as signoff's own deck runs. The compensation fault's three wake runs, on a patched copy, finished at the first attempt with peaks of 3.0901 V at tt, 3.0847 V at ss_cold and 3.1365 V at ff_hot, over the 3.0 V limit, so reg_overshoot_wake catches it at every corner.
