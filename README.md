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

Every figure below is from the schematic (transistors with estimated wire loads, no layout extracted yet), simulated by `signoff` in the run named beside it. Nothing here comes from the model, which is not written yet.

RESULTS_TABLE

The rows that are not met yet, and the parts of the specification not built yet, are listed in `signoff/pending`, which CI prints.

## Running it

The project needs the `signoff` command installed on the machine. It is the project's sign-off: it runs the benches at every corner and judges each figure against the locked rows in `signoff/calboost.limits.toml`. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

It also needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog, and Python 3.11. The pinned Python packages are in `python/requirements.txt`, and both commands below install them.

| Command | What it does |
|---|---|
| `make wake` | the whole circuit waking at tt: prints rise time, output level and supply power, and writes `doc/wake_tt.png` |
| `make test` | the pytest tests of the sizing script and the measurements |
| `make signoff` | `signoff run signoff/calboost.toml`, every bench at every corner (about 30 minutes on 8 cores) |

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
