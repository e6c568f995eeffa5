# calboost

calboost is a fast-wake gate-drive charge pump for a power-management chip on IHP SG13G2. It lifts the gate of a high-side NMOS load switch on a 1.2 V rail to a 2.5 V power-good level within 1 us of enable, so the PMU can duty-cycle that rail. It runs from 1.08 to 1.32 V and -40 to 125 C, from a 25 MHz clock and a 0.8 V reference, into a 10 pF gate with 2 uA of leakage.

The pump is a two-stage Dickson pump whose charge-transfer switches are PMOS devices in their own n-wells, tied to the higher terminal. Each switch has an auxiliary PMOS and a bootstrap capacitor, and a clock booster drives the bootstrap capacitors with control phases that swing from 0 to about 2 VDD, so the switches stay in triode as the output nears steady state. A four-phase generator closes its non-overlap loop through VDD-domain copies of the boosted phases. A divider and comparator flag power-good, a cascoded switch discharges the gate at power-down, and a SystemVerilog sequencer can take the pump over for self-test.

```
             EN   TEST   SEQ_ENABLE  SEQ_DISCHARGE
              |     |        |           |
 CLK ---> [ clockgen: mode select, clock gate, 4-phase, drivers ]
              | P1 P2 (pump)  | A13 A2 (windows)  ^ FB13_DONE FB2_DONE   | DISCHARGE
              v               v                   |                      v
 VDD ---> [ pump: C1, C2, switches S1 S2 S3, booster ] --> VOUT --> 10 pF + 2 uA
                                                       |     |
                                       [ discharge ] <-+     +-> [ detector ] --> PG
                                                                    ^ VREF
```

## Results

Every figure below is from the schematic (transistors with estimated wire loads, no layout extracted yet), simulated by `signoff run signoff/calboost.toml` in CI, in the bench and at the conditions named beside it. Nothing here comes from the model, which is not written yet. The specification takes rise time and oxide stress on the extracted pump core, which is not drawn yet, so those two figures stand on the schematic until it is.

| Row (specification) | Limit | tt | ss_cold | ff_hot | Run (bench, conditions) |
|---|---|---|---|---|---|
| Rise time, enable to power-good | at most 1.0 us | 0.442 us | 0.702 us | 0.357 us | wake, each corner at 1.08 V |
| Output minus supply at 2 uA | at least 1.6 V | 2.060 V | 1.870 V | 2.066 V | wake, each corner at 1.08 V |
| Supply power | at most 0.3 mW | 0.129 mW | | | wake, tt at 1.2 V and 27 C |
| Largest oxide voltage | at most 3.0 V | 2.647 V | 2.644 V | 2.644 V | stress, each corner at 1.32 V |
| Power-good threshold, mean -3 sigma to mean +3 sigma | 2.4 to 2.6 V | 2.474 to 2.539 V | 2.476 to 2.540 V | 2.473 to 2.539 V | detector, 30 mismatch samples a corner |
| Self-test count error | at most 1 | 0 (count 8) | 0 (count 18) | 0 (count 6) | selftest, each corner |
| Whole-circuit errors | 0 | 0 | 0 | 0 | cycle, each corner |
| Supply settled to power-good | at most 1.0 us | 0.102 us | 0.545 us | 0 (PG before the ramp ended) | startup, each corner |
| Model rise time against transistors | at most 10% | not built | not built | not built | model bench not written yet |
| Rise time (stretch) | at most 0.5 us | 0.442 us | 0.702 us, missed | 0.357 us | wake, each corner at 1.08 V |
| Wake energy (stretch) | at most 0.4 nJ | 0.224 nJ | | | wake, tt at 1.2 V and 27 C |

The wake bench also prints figures that no row judges. They come from the same runs.

| Figure | tt, 1.08 V | tt, 1.2 V | ss_cold, 1.08 V | ff_hot, 1.08 V |
|---|---|---|---|---|
| VBST, settled (2 VDD would be 2.16 or 2.4 V) | 1.914 V | 2.126 V | 1.801 V | 1.908 V |
| Charge lost to the substrate pnp, enable to PG | 8.6% | 10.3% | 3.6% | 15.2% |
| Least opening guard, P1 edge to window | 1.78 ns | 1.47 ns | 2.02 ns | 1.83 ns |
| Least closing guard, window to P1 edge | 2.32 ns | 1.71 ns | 2.68 ns | 1.98 ns |
| Least window width | 15.8 ns | 16.8 ns | 15.2 ns | 16.1 ns |

The detector's delay on a 100 mV step over the threshold was 17 to 27 ns at tt, 21 to 33 ns at ss_cold and 14 to 23 ns at ff_hot over the 30 samples, and its hysteresis 55 to 66 mV, 28 to 44 mV and 92 to 103 mV (detector bench, unjudged figures).

![VOUT and PG waking at tt](doc/wake_tt.png)

The plot is drawn from the wake run at tt, 1.2 V and 27 C by `python/plot_wake.py`.

The rows that are not met yet, and the parts of the specification not built yet, are listed in `signoff/pending`, which CI prints.

## Running it

The project needs the `signoff` command installed on the machine. It is the project's sign-off: it runs the benches at every corner and judges each figure against the locked rows in `signoff/calboost.limits.toml`. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

It also needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog, and Python 3.11. The pinned Python packages are in `python/requirements.txt`, and both commands below install them.

| Command | What it does |
|---|---|
| `make wake` | the whole circuit waking at tt: prints rise time, output level and supply power, and writes `doc/wake_tt.png` |
| `make test` | the pytest tests of the sizing script and the measurements |
| `make signoff` | `signoff run signoff/calboost.toml`, every bench at every corner (the last two CI runs took 14 and 18 minutes on 8 cores) |

CI (`.ci/run`) runs `make test`, then the whole `signoff run`, then prints `signoff/pending`.

## Repository

| Folder | Contents |
|---|---|
| netlist/ | one hand-written subcircuit a file, with the reasons for sizes beside the devices |
| bench/ | ngspice decks, one a bench |
| python/ | sizing script, measurements (rise time, cycle count, oxide stress), bench post-processing and commands |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| rtl/, tb/ | the self-test sequencer and its smoke test |
| signoff/ | calboost.toml, the copied limits, and the pending list |
| doc/ | design review table, notes on design failures, plots |
