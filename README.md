# calboost

calboost is a fast-wake gate-drive charge pump for a power-management chip on IHP SG13G2. It lifts the gate of a high-side NMOS load switch on a 1.2 V rail to a 2.5 V power-good level within 1 us of enable, so the PMU can duty-cycle that rail. It runs from 1.08 to 1.32 V and -40 to 125 C, from a 25 MHz clock and a 0.8 V reference, into a 10 pF gate with 2 uA of leakage.

The pump is a two-stage Dickson pump whose charge-transfer switches are PMOS devices in their own n-wells, each well tied to the switch's output through a 2.3 kOhm poly resistor. The well then follows the output between clock edges, and a source junction that a charge-sharing edge forward-biases only charges the well, so little charge reaches the substrate. Each switch has an auxiliary PMOS and a bootstrap capacitor, and a clock booster drives the bootstrap capacitors with control phases that swing from 0 to about 2 VDD, so the switches stay in triode as the output nears steady state. The auxiliary device resets each switch gate to the switch's output before its window, helped by a short gap in which both pumping plates are low. A four-phase generator closes its non-overlap loop through VDD-domain copies of the boosted phases, and the booster is precharged to VDD while the pump is idle. A divider and comparator flag power-good, a cascoded switch discharges the gate at power-down, and a SystemVerilog sequencer can take the pump over for self-test.

With the REG pin high, calboost holds VOUT at VREG = VREF x 25/7 = 2.857 V instead of letting it settle near 2.85 VDD (3.7 V at 1.32 V). A regulator lowers the amplitude of the pumping phases, whose drivers' last stages run from its output VDRV (section Regulated mode below). With REG low VDRV is tied to VDD and every row of the specification is judged as before.

The pump core (C1 and C2 as one interdigitated array, the three switch cells and a substrate-tie ring) is drawn in Magic by `layout/calboost_pump_core.tcl` and simulated from its extracted netlist in every whole-circuit bench. The other blocks are hand-written schematics.

A real-number SystemVerilog model of the pump and detector (`rtl/calboost_pump_model.sv`) takes its equivalent resistance, capacitance and gain at each corner from transistor runs that the model bench makes, and runs the supply sweeps, load steps and duty-cycled rail that are too long for transistors. With REG high its source becomes VDD + (GAIN - 1) VCK, and a first-order model of the regulator (its error amplifier's transfer function, VDRV's limits and the bypass until the handover) sets VCK. The sequencer is checked around that model in Icarus, goes through the kit's stock OpenROAD flow, and co-simulates with the transistors in the self-test bench. doc/datasheet.md is the datasheet.

```
             EN   TEST   SEQ_ENABLE  SEQ_DISCHARGE  REG
              |     |        |           |           |
 CLK ---> [ clockgen: mode select, clock gate, 4-phase, drivers ] <----------- VDRV ----+
              | P1 P2 (pump)  | A13 A2 (windows)  ^ FB13_DONE FB2_DONE   | DISCHARGE    |
              v               v                   |                      v              |
 VDD ---> [ pump: C1, C2, switches S1 S2 S3, booster ] --> VOUT --> 10 pF + 2 uA        |
                                                       |     |                          |
                                       [ discharge ] <-+     +-> [ detector ] --> PG    |
                                                                    ^ VREF  | VFB  |    |
                                      REG_ON (clockgen) ------> [ regulator ] <----+ ---+
```

## Results

The figures below come from `signoff run signoff/calboost.toml` and `signoff run signoff/calboost_pump_core.toml`, as CI runs them, in the bench and at the conditions named beside each. Every whole-circuit bench simulates the pump core from the netlist that Magic extracts from its layout (capacitance only), with the clock generator, booster, detector, discharge switch and regulator as schematics with estimated wire loads. Every bench but the regulated ones ties REG low through 10 kOhm. The View column says which. The model row compares the real-number model with the transistors, and the logic rows come from Icarus and the stock OpenROAD flow. The run folders' cells.spice name the core "extracted by Magic" in every bench, but signoff's table for the kind-models configuration labels its rows "met on the schematic", because that configuration also holds schematic blocks.

| Row (specification) | Limit | tt | ss_cold | ff_hot | View | Run (bench, conditions) |
|---|---|---|---|---|---|---|
| Rise time, enable to power-good | at most 1.0 us | 0.318 us | 0.390 us | 0.281 us | extracted core | wake, each corner at 1.08 V |
| Output minus supply at 2 uA | at least 1.6 V | 1.964 V | 1.956 V | 1.958 V | extracted core | wake, each corner at 1.08 V |
| Supply power | at most 0.3 mW | 0.183 mW | | | extracted core | wake, tt at 1.2 V and 27 C |
| Largest oxide voltage | at most 3.0 V | 2.686 V | 2.685 V | 2.678 V | extracted core | stress, each corner at 1.32 V, two enables |
| Power-good threshold, mean -3 sigma to mean +3 sigma | 2.4 to 2.6 V | 2.474 to 2.538 V | 2.475 to 2.539 V | 2.472 to 2.538 V | schematic (detector alone) | detector, 30 mismatch samples a corner |
| Self-test count error | at most 1 | 0 (count 6) | 0 (count 9) | 0 (count 4) | extracted core | selftest, each corner |
| Whole-circuit errors | 0 | 0 | 0 | 0 | extracted core | cycle, each corner |
| Supply settled to power-good | at most 1.0 us | 0.028 us | 0.271 us | 0 (PG before the ramp ended) | extracted core | startup, each corner at its own supply, VDD ramped from 0 in 1 us with EN high |
| Model rise time against transistors | at most 10% | 5.6% | 3.7% | 2.7% | model against extracted core | model, each corner at its own supply |
| Sequencer bench failures | 0 | 0 of 377 checks | | | RTL and model in Icarus | logic |
| Outputs unknown after reset | 0 | 0 | | | RTL in Icarus | logic |
| Routed sequencer, violations | 0 | 0 | | | stock flow | flow |
| Worst slack, slow Liberty, 5% derate | at least 0 ns | 0.389 ns | | | stock flow | flow |
| Worst slack, fast Liberty, 5% derate | at least 0 ns | 0.135 ns | | | stock flow | flow |
| Rise time (stretch) | at most 0.5 us | 0.318 us | 0.390 us | 0.281 us | extracted core | wake, each corner at 1.08 V |
| Wake energy (stretch) | at most 0.4 nJ | 0.186 nJ | | | extracted core | wake, tt at 1.2 V and 27 C |

The wake bench also prints figures that no row of the specification judges. They come from the same runs. The drive of a switch is the mean source-gate voltage over each of its windows (the higher channel terminal less the gate), least over the ten settled periods.

| Figure | tt, 1.08 V | tt, 1.2 V | ss_cold, 1.08 V | ff_hot, 1.08 V |
|---|---|---|---|---|
| VBST, settled (2 VDD would be 2.16 or 2.4 V) | 2.004 V | 2.224 V | 2.000 V | 2.000 V |
| Charge lost to the substrate pnp, enable to PG | 2.8% | 3.0% | 1.7% | 3.5% |
| Least source-gate drive of S1, S2, S3 | 1.42, 1.26, 1.45 V | 1.55, 1.37, 1.60 V | 1.42, 1.28, 1.44 V | 1.38, 1.22, 1.45 V |
| Least opening guard, P1 edge to window | 2.04 ns | 1.67 ns | 2.20 ns | 2.03 ns |
| Least closing guard, window to P1 edge | 3.21 ns | 2.36 ns | 3.81 ns | 2.75 ns |
| Least window width | 13.8 ns | 15.2 ns | 12.8 ns | 14.4 ns |

Before the gate reset was repaired the drives were 0.83, 0.79 and 1.40 V at tt and 1.2 V, and 0.71, 0.69 and 1.20 V at ss_cold (schematic core, failure note on the gate reset). With the wells held at OUT the substrate took 11.2% of the wake charge at ff_hot and 1.08 V, over the plan's 10% bound. The well resistors brought it to the figures above (failure note on the substrate loss). The startup bench prints vbst_ready_us, the time from the supply settling to VBST passing 1.5 VDD: 0 us at tt and ff_hot (VBST was past it before the supply settled) and 0.147 us at ss_cold.

![VOUT and PG waking at tt](doc/wake_tt.png)

The plot is drawn by `python/plot_wake.py` from the wake run at tt, 1.2 V and 27 C, with the extracted core (`make doc-plots`). doc/datasheet.md has the curves at every corner, the model's curves, the pins and the self-test protocol for a designer who places calboost.

Outside CI, `make crossings` runs each block's shortest bench, the regulate bench among them, at slow and hot, fast and hot at 1.08 V, and each passive corner against the opposite transistors, and the stress bench at ss, -40 C, 1.32 V with the high MIM corner. Its last run finished at ss_hot and ff_hot_low, and every normal-mode row held there (rise time 0.394 and 0.283 us, output over supply at least 1.935 V, no cycle errors, threshold 2.503 to 2.504 V without mismatch). With REG high at ss_hot the level was 2.798 and 2.858 V at 1.08 and 1.32 V, the overshoot 2.877 V, the dip 4.78% and 2.92% and reg_ringing 9.8%, and at ff_hot_low 2.823 V at 1.08 V and an overshoot of 2.910 V on the wake alone. Two figures of that run stand out. At ss_hot and 1.08 V the output sat at 2.684 V after the step to 12 uA, below the level band, because the regulator is near its dropout there (PG stayed high). And the regulated supply power at the ff process, 27 C and 1.2 V was 0.326 mW, over the 0.3 mW that row reg_supply_power holds at tt (0.274 mW in that run's commit), and 0.310 mW at ss_hot and 1.32 V. That row, like the specification's supply power, is judged at tt only. The run's regulate point at ff_hot_low and 1.32 V, its runs at the passive corners and its stress crossing were stopped by the bench's 40-minute hang guard, or stopped unfinished, while 19 simulations shared the 8 cores, so they are not in the record. The passive corners and the stress crossing were last run before the regulated mode, when every row held (stress at ss_passive 2.603 V). `make mismatch`'s wake and low-end regulate runs were last run on 5073562, side by side with the cores split between them (the commands in doc/mismatch.md), ten fixed-seed samples each at ss_cold and 1.08 V, with the pump core extracted from its layout and the other blocks from their schematics. Wake: rise time 0.388 to 0.394 us, window at least 12.5 ns, guards at least 2.17 and 3.62 ns, switch drives at least 1.42, 1.26 and 1.44 V, and VBST 1.9995 to 2.0009 V. REG high: settled level 2.781 to 2.809 V, 10 mV above the band's 2.771 V at its lowest, rise 0.393 to 0.401 us and peak 2.798 to 2.821 V. reg_ringing has no value at 1.08 V, in the samples as at the corner without mismatch, because the level is still recovering from the 12 uA step when the deck ends (the regulator near its dropout), so the mismatch configuration's reg_ringing_mismatch row gets its figures from the 1.32 V run only. That run, ten samples at ff_hot and 1.32 V, was stopped unfinished, so the regulated mode's mismatch record holds the low end only. doc/crossings.md and doc/mismatch.md hold every figure with its command, failures too. doc/crossings.md predates the booster's 3 pF flying capacitors.

### Regulated mode

With REG high the pump holds VOUT at VREG = VREF x 25/7 = 2.857 V by modulating the amplitude VCK of its pumping phases, after *High-Performance Integrated Charge Pumps*, section 2.7.2 (Fig. 2.27). The last pull-up of each plate driver runs from VDRV, so the plates swing from 0 to VDRV, and the pump settles near VDD + 1.85 VDRV - I R_EQ. The regulator (`netlist/calboost_regulator.spice`) compares VFB, the detector's divider node 7 of its 25 units above VSS, with VREF, so the level shares the PG tap's unit matching and draws no divider current of its own.

| Part | Design |
|---|---|
| Mode | REG_ON = REG and RUN, made in the clock generator from its latched enable, so the regulator stops with the last pumping phase. The regulator's bias, error amplifier and buffer run while REG_ON is high. |
| Bypass | A 600 um PMOS ties VDRV to VDD while the loop is not in charge (REG low, and in a regulated wake until the loop takes over), so the wake's plate edges of several mA come from VDD and the rise is that of normal mode. |
| Handover | The loop takes over at the earlier of PG and an approach comparator, a skewed pair that trips about 70 mV below VREF at VFB (0.25 V below VREG at VOUT, more when hot), and keeps it until REG_ON falls. PG alone comes two pump steps too late at 1.32 V (failure note on the regulated overshoot). |
| Error amplifier | NMOS pair of 4 by 4 um at 0.5 uA a side, VFB against VREF, with a 4 by 4 um PMOS mirror. Its output ctrl carries a 3 pF integrating capacitor in series with 100 kOhm, whose zero gives the proportional band on the approach. While the loop is not in charge, ctrl and the capacitor are preset to VREF, which puts a ceiling on VDRV at the handover. |
| VDRV buffer | A current-mirror amplifier in unity gain with mirrors of 24 up and 4 down, so VDRV is driven both ways, its pole sits at several megahertz whatever the drivers draw, and it can fall 0.3 V within a period. A 10 pF MIM reservoir carries each plate edge of about 1 pC. |
| Window sense | The opening guard's sense inverters run from VDRV and trip at about 2/3 of the plate swing, and a level shifter hands a full VDD level to the window gates. The phase-gap sense stays on VDD. |

The regulated rows are the project's own, in `signoff/calboost.toml` beside the locked ones. Their figures come from the same CI run, with the pump core extracted and the other blocks, the regulator among them, as schematics.

| Row (calboost.toml) | Limit | tt | ss_cold | ff_hot | Run (bench, conditions) |
|---|---|---|---|---|---|
| reg_level, settled VOUT, period-averaged, 2 uA | 2.771 to 2.943 V | 2.818 V, 2.859 V | 2.794 V, 2.854 V | 2.822 V, 2.867 V | regulate, 1.08 V and 1.32 V |
| reg_rise, enable to PG | at most 1.0 us | 0.329 us | 0.396 us | 0.303 us | regulate, 1.08 V |
| reg_overshoot, highest VOUT from enable to the load step | at most 3.0 V | 2.884 V | 2.881 V | 2.910 V | regulate, 1.32 V |
| reg_overshoot_wake, the same on the deck stopped at 1.6 us | at most 3.0 V | 2.884 V | 2.881 V | 2.910 V | regulate, 1.32 V, stop_at 1.6 us |
| reg_load_step, dip of the period average after 2 to 12 uA | at most 5% | 3.27%, 2.22% | 3.42%, 2.52% | 3.06%, 2.22% | regulate, 1.08 V and 1.32 V |
| reg_load_step_pg, PG falls after its first rise | 0 | 0, 0 | 0, 0 | 0, 0 | regulate, 1.08 V and 1.32 V |
| reg_ringing, highest period average after the step's lowest point, above the mean of the deck's last ten periods, in percent of the recovery to that mean | at most 30% | 7.2% | 7.4% | 5.7% | regulate, 1.32 V |
| reg_oxide_stress, largest oxide voltage | at most 3.0 V | 2.690 V | 2.699 V | 2.676 V | regstress, 1.32 V: regulated wake, REG low and high again while enabled, disable |
| reg_supply_power | at most 0.3 mW | 0.280 mW | | | regulate, tt, 1.2 V, 27 C |
| reg_trip_level, mean -3 sigma to mean +3 sigma | 2.771 to 2.943 V | 2.827 to 2.881 V | 2.812 to 2.865 V | 2.849 to 2.903 V | regtrip, 30 mismatch samples a corner (regulator and divider, schematic) |

VOUT recovers from the 2 to 12 uA step without overshoot, and the recovery has not finished when the deck ends 1.6 us after the step (the datasheet's regulated load step at tt). reg_ringing therefore measures that unfinished recovery, not an overshoot.

The regulate bench also prints figures that no row judges, from the same runs (1.08 V, 1.32 V):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VDRV, settled | 0.944 V, 0.828 V | 0.942 V, 0.829 V | 0.946 V, 0.833 V |
| Drivers' mean current from VDRV | 53.5 uA, 49.1 uA | 51.4 uA, 45.1 uA | 57.6 uA, 52.0 uA |
| Least source-gate drive of S1, S2, S3 at 1.08 V | 1.43, 1.24, 1.45 V | 1.44, 1.24, 1.44 V | 1.40, 1.22, 1.45 V |
| Least source-gate drive of S1, S2, S3 at 1.32 V | 1.77, 1.47, 1.76 V | 1.76, 1.44, 1.75 V | 1.74, 1.49, 1.77 V |
| Ripple of VOUT before the step | 17.1 mV, 19.0 mV | 31.2 mV, 12.2 mV | 18.1 mV, 20.7 mV |

The overshoot leaves at least 90 mV to the 3.0 V limit, at ff_hot and 1.32 V. The error amplifier's open-loop gain from VFB to ctrl, loaded by the VDRV buffer, is 29.3 dB at tt and 30.9 and 27.5 to 27.7 dB over the samples at ss_cold and ff_hot (regtrip). Its 0 dB frequency moves from 1.0 to 5.8 MHz over the samples at ss_cold: above the zero at 530 kHz the gain flattens at about gm Rz, near 0 dB, so a small change of gm moves the crossing far. The loop's own crossover, with the pump in it, lies near 300 kHz (`make loop-gain`, doc/loop_gain.md: phase margins 90.4, 91.8 and 84.9 degrees and crossovers of 312, 291 and 320 kHz at tt, ss_cold and ff_hot, 1.32 V).

With REG low every locked row holds. Against the CI run before the regulated mode, the rise time at 1.08 V went from 0.387, 0.486 and 0.326 us to 0.321, 0.405 and 0.283 us at tt, ss_cold and ff_hot (the detector's bottom speed-up capacitor was cut when VFB was added, which also took out a lag that the tap had before; failure note on the detector tap), and the largest oxide voltage from 2.575, 2.666 and 2.564 V to 2.564, 2.657 and 2.554 V. The booster's larger flying capacitors and wider doubler NMOS then took VBST at ss_cold and 1.08 V from 1.761 to 2.000 V and the rise time to 0.318, 0.390 and 0.281 us, while the largest oxide voltage rose to 2.686, 2.685 and 2.678 V, on the window 13 driver's output pair (failure note on the booster short of 2 VDD).

The regulate bench is a command bench (`python/regulate.py`): ngspice stops some runs of its deck with timestep too small at S1's substrate pnp, and which runs it stops moves with every setting, so a run that stops that way is run again from the start with the next settings, and the bench prints sim_attempt beside its figures (failure note on the regulate bench's timestep stall). In CI every run finished at its first attempt but ff_hot at 1.32 V, at its second. Load and line regulation at tt come from the same deck (`make regulation`, doc/regulation.md): VOUT is 2.818, 2.832 and 2.859 V at 1.08, 1.2 and 1.32 V, and at 1.2 V 2.832, 2.828 and 2.818 V at 2, 5 and 12 uA.

### Pump core layout

![Pump core layout](doc/pump_core_layout.png)

The core measures 148.9 by 126.0 um (18,769 um2 as signoff reports it, against the plan's 0.035 mm2 budget, a goal of calboost_pump_core.toml). C1 and C2 are sixteen 1 pF units in a 4 by 4 checkerboard, so both centroids sit at the array's centre, with 2 um metal dummy strips on VSS around it. Each switch cell sits in its own n-well, whose tap ring is tied to the switch's output through an rppd resistor (0.5 by 4.5 um) below the auxiliary device, and a p+ ring on VSS surrounds the core. The wells are ports of the core (W1 to W3), because the pump wrapper hangs the substrate pnp on them. Every port and the three switch gates (G1, G2, G3) are labelled in the top cell. Magic's GDS leaves the EXTBlock layer off its rppd cells, so `layout/add_extblock.py` draws it over each resistor's pSD as the last step of `make layout`. The kit's KLayout deck finds no DRC error, and LVS matches uniquely, the three resistors and 13 ports included. The picture is drawn by `layout/plot_layout.py` (`make layout-plot`).

`layout/rule_check.py` measures two of the kit's rules on the core's GDS by itself: LU.b (every N+ area outside a well within 20 um of a substrate tie) and the wide-metal spacing of Metal1 to Metal5 and TopMetal2. It judged 57 line pairs and found no violation. LU.b finds no N+ area outside a well on this core, since the core holds only PMOS in wells, n-taps, MIM units and the p+ ring, so on the core that rule judges nothing and passes vacuously. It becomes a real check once an NMOS block is drawn. Its tests draw their own geometry on both sides of every bound. On a test layout the kit's own deck passed two wide Metal5 lines 0.59 um apart and N+ areas beyond 20 um of a tie, which this script flags, so the script stands in for both rules (listed in `signoff/pending` as a 'tool:' item).

### Feedback loops and start-up

The regulator is calboost's only feedback amplifier, and its loop runs only with REG high. Its phase margin at each corner at 1.32 V comes from a loop-gain run with the pump's pole and sampled delay in the loop (`make loop-gain`, doc/loop_gain.md), and the regulate bench's load step shows its recovery (section Regulated mode). Its bias comes from a resistor, so it needs no start-up circuit. The detector's comparator runs open loop with a small positive feedback for hysteresis, and its bias comes from a resistor, so it needs no start-up circuit. Two blocks close a loop of their own. The clock generator turns each pumping phase only once the closing window's boosted phase is back high, and the wake bench prints the guards of that loop. The booster's doubler starts from its idle precharge, or from zero at power-up, and the startup bench shows that start from every node at zero (vbst_ready_us beside pgood_us). The design review table says the same, with the runs that cover each.

## Running it

The project needs the `signoff` command installed on the machine. It is the project's sign-off: it runs the benches at every corner, draws nothing itself, and judges each figure against the locked rows in `signoff/calboost.limits.toml` and `signoff/calboost_pump_core.limits.toml`. For the drawn core it also runs the kit's DRC, LVS and extraction. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

It also needs ngspice 45 and Magic with the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog, and Python 3.11. The pinned Python packages, KLayout's module among them, are in `python/requirements.txt`, and the commands below install them.

| Command | What it does |
|---|---|
| `make layout` | draws the pump core in Magic into `build/layout/calboost_pump_core.gds` (no GDS is committed) |
| `make wake` | the whole circuit waking at tt: prints rise time, output level, supply power and the switch drives, and writes `build/main/wake_tt.png` |
| `make test` | the pytest tests of the sizing script, the measurements, the model fit, the logic bench's script and the rule-check script |
| `make signoff` | both sign-off runs, the drawn core's and the whole circuit's |
| `make crossings` | each block's shortest bench at the corner crossings outside CI, the regulate bench among them, and the stress bench at ss, -40 C, 1.32 V with the high MIM corner; writes `doc/crossings.md` |
| `make mismatch` | ten fixed-seed mismatch samples of the wake bench at ss_cold, and of the regulate bench at ss_cold and 1.08 V and at ff_hot and 1.32 V; writes `doc/mismatch.md` |
| `make layout-plot` | redraws `doc/pump_core_layout.png` |
| `make model-records` | the model bench at the three corners, then the model's supply sweeps, load step and duty-cycled rail in Icarus; writes `doc/model_records.md` |
| `make doc-plots` | redraws every picture in `doc/`: the wake at the three corners, the model's curves and the layout |
| `make flow` | the kit's stock OpenROAD flow on the sequencer, under `build/flow/` |
| `make loop-gain` | the regulator's loop gain with a behavioural pump at each corner at 1.32 V; writes `doc/loop_gain.md` |
| `make regulation` | load and line regulation with REG high at tt, from the regulate deck; writes `doc/regulation.md` |
| `make model-regulated` | the model with REG high against the regulate bench at tt, ss_cold and ff_hot, settled level and load-step dip at 1.08 and 1.32 V; writes `doc/model_regulated.md` |
| `make records-from-run` | the model records, the regulated model record and the datasheet's pictures from a whole signoff run that has finished (`SIGNOFF_RUN`, by default `build/signoff/calboost`), without simulating again |
| `make detector-mismatch` | the detector bench with 300 fixed-seed samples at each corner; writes `doc/detector_mismatch.md` |

CI (`.ci/run`) runs `make test` and `make layout`, then `signoff run` on both configurations, then prints `signoff/pending` and its own time. Its last run, on a clean clone of d754036, took 99 minutes on 8 cores, far over the 30 minutes aimed at, and exited 0. signoff spent 4483 s on calboost's rows, 1469 s on its seven faults and, beside them, 1022 s on the pump core's rows. Every row of both configurations passed, the pump core gave SIGNOFF PASS, and calboost gave SIGNOFF OPEN: six of its seven faults were caught, and the seventh, the window shifter slip, is a listed miss in `signoff/pending` after three attempts (ngspice stops under it at ff_hot in the cycle bench, 0.644 us, which voids the function row at every corner). The run before, on 443b6b4, took 106 minutes; the one on daefc84 105 minutes and the one before that 57 minutes. The same benches took about twice as long per run in the 443b6b4 run as in the 57-minute one, and we have not found why. Before the regulated mode, CI took 33 minutes. `signoff/pending` holds a 'tool:' row, the shifter fault's miss, and the regulated records that were not run to the end. The planted faults, each a patch that signoff applies to a copy, are:

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/merged_switch_wells.patch` | S2 and S3 drawn in one n-well, which shorts their well nets W2 and W3 | LVS of the rebuilt core (calboost_pump_core.toml) |
| `tests/faults/divider_tap_one_unit_high.patch` | the comparator taken one divider unit above the tap | row pgood_threshold: none of the 90 detector runs finds its falling trip, so the row has no value |
| `tests/faults/doubler_flying_cap_on_wrong_clock.patch` | the doubler's second flying capacitor copied from the first with only its top node renamed, so it hangs on BCLK instead of BCLK_B | row function at ss_cold and tt, where the cycle bench counted 2 errors each in the last CI run's fault check (no PG within 1 us of either enable). The wake bench then gives no rise time at all, which signoff's fault check does not count as a miss |
| `tests/faults/sequencer_sync_not_subtracted.patch` | the sequencer's count without the two synchroniser stages taken off | row sequencer_bench (logic bench) |
| `tests/faults/regulator_comp_cap_mistyped.patch` | the error amplifier's integrating capacitor typed 4.47 um wide for 44.7 um (0.3 pF for 3 pF) | row reg_overshoot_wake at every corner: 3.089, 3.085 and 3.144 V at tt, ss_cold and ff_hot, 1.32 V, in the CI runs of 443b6b4 and d754036, where the design gives 2.884, 2.881 and 2.910 V |
| `tests/faults/window_shifter_load_mistyped.patch` | the clock generator's window level shifter with both cross-coupled loads typed 3 um wide for 0.3 um, which moves the model's R_EQ at tt from 10.45 to 11.54 kOhm | not caught, listed in `signoff/pending` after three attempts. The cycle bench counts 2 errors at ss_cold, where no window opens, but under this slip ngspice stops with a timestep stall at ff_hot in the cycle bench and in every attempt of the regulate bench, and at tt in the wake bench, which voids each of those rows (failure note on the clock generator's planted faults) |
| `tests/faults/p2_pullup_on_vdd.patch` | the clock generator's P2 driver with its last pull-up on VDD instead of VDRV, which shows only with REG high | row reg_overshoot_wake: 3.157, 3.042 and 3.172 V at tt, ss_cold and ff_hot in the fault checks of the CI runs of 443b6b4 and d754036, where the design gives 2.884, 2.881 and 2.910 V |
| `tests/faults/p1_final_stage_length_mistyped.patch` | the clock generator's P1 driver with its final stage's channel length typed 1.3u for 0.13u, which moves the model's R_EQ at tt from 10.45 to 10.80 kOhm | row reg_supply_power at tt, its one corner: 0.3119 mW in the fault check of the CI run of d754036, where the design gives 0.2800 mW (failure note on the clock generator's planted faults) |

## Repository

| Folder | Contents |
|---|---|
| netlist/ | one hand-written subcircuit a file, with the reasons for sizes beside the devices |
| bench/ | ngspice decks, one a bench, and the configurations of the crossing and mismatch runs |
| layout/ | the Magic script of the pump core, the step that adds EXTBlock to its resistors, the own rule checks and the layout picture script |
| python/ | sizing script, waveform measurements (rise time, cycle count, oxide stress, switch drive), the netlist reader, the shared ngspice run of the command benches, bench post-processing, the model's fit and bench, the logic bench, and the run records and plots |
| tests/ | pytest tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| rtl/, tb/ | the self-test sequencer and the real-number pump model, the sequencer's self-checking bench and reset test, and the model's wake and record benches |
| flow/ | the stock OpenROAD flow's configuration, constraints and run script for the sequencer |
| signoff/ | calboost.toml, calboost_pump_core.toml, the copied limits, and the pending list |
| doc/ | datasheet, design review table, notes on design failures, the crossing, mismatch and model records, plots |
