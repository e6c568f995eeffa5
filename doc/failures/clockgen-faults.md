# Planted faults in the clock generator

The booster and the detector will be drawn, and from then on every bench simulates their extracted netlists, so a slip in their schematics would move no figure. The clock generator stays a schematic, so its planted circuit faults go there. The older faults stay as they are. We looked for slips that a designer could make, each aimed at a gating row that passes on the clean circuit and fails with a value under the slip, on a short bench where the row allows. The P1 length slip's row, reg_supply_power, is read on the whole regulate deck, at its one point.

## Planted

| Fault | Slip | Row and bench | Corner that fails |
|---|---|---|---|
| `tests/faults/p2_pullup_on_vdd.patch` | the P2 driver's last pull-up with its source on VDD instead of VDRV | reg_overshoot_wake, regulate deck stopped at 1.6 us, 1.32 V | tt, ss_cold and ff_hot |
| `tests/faults/window_shifter_load_mistyped.patch` | both cross-coupled PMOS loads of the window level shifter typed 3 um wide for 0.3 um | function, cycle bench, not caught in CI (see below) | ss_cold |
| `tests/faults/p1_final_stage_length_mistyped.patch` | the P1 driver's final stage with its channel length typed 1.3u for 0.13u on both devices | reg_supply_power, regulate deck at 1.2 V and 27 C | tt, the row's only corner |

**P2 pull-up on VDD.** With REG low the bypass ties VDRV to VDD, so the slip shows only with REG high. Then P2 swings the whole supply while the regulator moves only P1's swing, VDRV has to fall much further after the handover, and VOUT overshoots.

| reg_overshoot_wake, peak VOUT to 1.6 us at 1.32 V | tt | ss_cold | ff_hot |
|---|---|---|---|
| Clean (CI run) | 2.884 V | 2.881 V | 2.910 V |
| With the slip | 3.157 V | 3.037 V | 3.172 V |

The row's limit is 3.0 V. At ss_cold the bench's first attempt stopped with timestep too small at 0.323 us, and its second attempt gave the figure. At 1.6 us VDRV was down to 0.617 V at tt and 0.618 V at ff_hot, where the clean circuit settles at 0.828 and 0.833 V (CI run).

**Window shifter loads at 3 um.** The shifter's 1 um NMOS pull-downs were sized to win against 0.3 um loads with only 0.8 V of gate drive. At ss_cold the 3 um loads win, the shifters never flip, and no window opens (FB13 and FB2 never fall below half of VBST after the enable). VOUT stays below VDD, at 0.983 V at 1.3 us in the wake deck at 1.08 V. PG never rises, so the wake bench gives no figure at all, and the cycle bench counts the missing PG after both enables. In CI the row had no value at ff_hot (section The shifter fault in CI). At tt and ff_hot the shifters still flip and the cycle bench finds no error.

| function, cycle bench errors | tt | ss_cold | ff_hot |
|---|---|---|---|
| Clean (CI run) | 0 | 0 | 0 |
| With the slip | 0 | 2 | 0 |

## The driver slip that no row catches

The first idea was a pumping driver's final stage with most of its fingers missing, which would move the model. We tried the P1 driver's final stage with its widths entered per finger (w=3u for the 8-finger pull-down and w=3.5u for the 16-finger pull-up, where the kit's w is the total width), so the stage is 8 and 16 times weaker than drawn. It moves the model but fails no row, because the 8 pF plates still settle within each half period.

| Model bench at tt | Clean | Per-finger widths in the P1 final stage |
|---|---|---|
| R_EQ | 10.447 kOhm | 11.802 kOhm |
| GAIN | 2.851 | 2.863 |
| C_EQ | 5.519 pF | 5.821 pF |
| T_START | -11.9 ns | -4.2 ns |
| Transistor rise time | 0.234 us | 0.275 us |
| Model rise error (model_agreement) | 5.78% | 5.03% |

The rise time at ss_cold and 1.08 V, the slowest corner of the rise_time row, stays far from the specification's 1.0 us under every driver slip that we tried. The cycle bench judges the same rise against the same 1 us, so it was not run for these slips. The guard and phase-gap slips below moved nothing. These runs used the wake deck stopped at 1.3 us, run directly in ngspice with the ss_cold models and the cell netlist of a signoff run, with the slip edited into the clock generator. The rise time was read with the same function as the wake bench.

| Slip, wake deck at ss_cold and 1.08 V | Rise time |
|---|---|
| none | 0.405 us |
| P1 final stage, widths per finger | 0.521 us |
| P1 final pull-down typed w=2.4u for 24u | 0.548 us |
| P1 final pull-up typed w=5.6u for 56u | 0.446 us |
| both drivers' final stages, widths per finger | 0.573 us |
| opening guard sense inverters XIS1 and XIS2 with wn and wp swapped | 0.405 us |
| phase-gap delay capacitor XCD1 typed 40 um wide for 4 um | 0.412 us |
| window shifter loads typed 1 um for 0.3 um | 0.405 us |

With REG high the per-finger P1 stage does not fail the regulated level either. On the regulate deck at ss_cold and 1.08 V, stopped at the load step, the settled level was 2.789 V against 2.792 V clean (row reg_level, at least 2.771 V), because the loop raised VDRV from 0.943 to 0.956 V.

## The driver slip that a row catches: the P1 final stage's length

The rows that a driver slip can move and that have little margin are the supply power rows. In the CI run of 443b6b4 the locked supply_power row (REG low, tt, 1.2 V, 27 C) gave 0.183 mW and reg_supply_power (REG high, same point) 0.280 mW, both against 0.3 mW. A weaker final stage draws no more current, but a larger gate does: the stage before it charges that gate from VDD in every clock period. A channel length typed 1.3u for 0.13u gives both at once, a weaker stage that moves the model and a gate ten times the area.

We tried these slips in the P1 driver on the wake deck at the supply_power row's point, each on a patched copy with `signoff sim signoff/calboost.toml wake --corner tt --at vdd=1.2 --at temp=27 -j 1`:

| Slip in the P1 driver, wake at tt, 1.2 V, 27 C | Rise time | VOUT - VDD | Supply power |
|---|---|---|---|
| none (CI run of 443b6b4) | 0.2336 us | 2.1812 V | 0.1828 mW |
| pre-driver (XMP1BN, XMP1BP) typed w=0.5u and 1.2u for 5u and 12u | 0.2343 us | 2.1825 V | 0.1829 mW |
| pre-driver typed l=1.3u for 0.13u | 0.2353 us | 2.1795 V | 0.1921 mW |
| phase gap left out (XNP1's third input on VDD for P2_DOWN) | 0.2329 us | 2.1889 V | 0.1850 mW |
| final stage typed w=240u ng=80 and w=560u ng=160, ten times the fingers | 0.2340 us | 2.1814 V | 0.3062 mW |
| final stage typed l=1.3u for 0.13u | 0.2504 us | 2.1806 V | 0.2227 mW |
| final stage typed l=1.3u for 0.13u, in both drivers | 0.2649 us | 2.1871 V | 0.2604 mW |
| final pull-down's gate on P1_1 for P1_2 | PG never rose | | |

Ten times the fingers fails supply_power by 6 uW, but a stronger stage does not move the model. The length slip in one driver adds 40 uW with REG low, within supply_power's margin. With REG high the same slip fails reg_supply_power, since the regulator raises VDRV to make up for the weaker stage:

| Regulate deck at tt, 1.2 V, 27 C | Clean | P1 final stage typed l=1.3u |
|---|---|---|
| reg_supply_power (at most 0.3 mW) | 0.28002 mW | 0.31187 mW |
| VDRV before the load step | 0.8807 V | 0.8875 V |
| drivers' mean current from VDRV | 51.56 uA | 57.98 uA |
| rise time | 0.2394 us | 0.2659 us |

Both columns are runs of `signoff sim signoff/calboost.toml regulate --corner tt --at vdd=1.2 --at temp=27 --at stop_at=2.5e-6 -j 1`, on a clean copy and a patched copy, both at their first attempt. They stop just after the load step at 2.4 us, since the power is read over the ten periods before it. The clean run's figure equals the whole deck's in the CI run of 443b6b4 to the last digit printed (0.28002 mW), and the patched copy was run through the whole deck too (section Runs), with the same 0.311865 mW. The fault check of the CI run of d754036 gave that figure again, at its first attempt, so the fault is caught there. The row has one corner, so signoff's fault check runs one deck, at tt.

The slip moves the model, run on the patched copies with `signoff sim signoff/calboost.toml model --corner tt -j 1`:

| Model bench at tt | Clean | P1 final stage typed l=1.3u | Both final stages typed l=1.3u |
|---|---|---|---|
| R_EQ | 10.447 kOhm | 10.795 kOhm | 11.190 kOhm |
| GAIN | 2.851 | 2.853 | 2.859 |
| C_EQ | 5.519 pF | 5.530 pF | 5.118 pF |
| T_START | -11.9 ns | -7.0 ns | -2.8 ns |
| Transistor rise time | 0.234 us | 0.250 us | 0.265 us |
| Model rise error (model_agreement) | 5.78% | 3.95% | 0.15% |

The planted slip is the one in the P1 driver alone: `tests/faults/p1_final_stage_length_mistyped.patch`, aimed at reg_supply_power.

## Model figures under the planted slips

The shifter slip kills the pump at ss_cold only. At tt the pump still runs but wakes more slowly, and the model bench fits a higher R_EQ, so it moves the model, but CI does not catch it (section The shifter fault in CI). The P1 length slip above is the planted fault that moves the model and is caught. The P2 slip leaves the model bench, which runs with REG low, all but unchanged.

| Model bench at tt | Clean | Shifter loads at 3 um | P2 pull-up on VDD |
|---|---|---|---|
| R_EQ | 10.447 kOhm | 11.538 kOhm | 10.445 kOhm |
| GAIN | 2.851 | 2.853 | 2.851 |
| C_EQ | 5.519 pF | 5.059 pF | 5.523 pF |
| T_START | -11.9 ns | -0.8 ns | -11.9 ns |
| Transistor rise time | 0.234 us | 0.273 us | 0.234 us |
| Model rise error (model_agreement) | 5.78% | 1.08% | 5.78% |

## Runs

| Run | Command |
|---|---|
| Model bench, clean and on a copy with each slip | `signoff sim signoff/calboost.toml model --corner tt -j 1 --out build/m_clean`, and `--out build/m_fault` in each copy |
| Cycle bench under the shifter slip | `signoff sim signoff/calboost.toml cycle --corner ss_cold -j 1` in a patched copy |
| Fault check, one configuration for each new fault | `signoff run build/scratchN.toml --only faults -j 1`, on a copy of calboost.toml that holds only that fault |
| Wake bench at the supply_power row's point, on a copy with each P1 driver slip and with the shifter slip | `signoff sim signoff/calboost.toml wake --corner tt --at vdd=1.2 --at temp=27 -j 1` |
| Regulate deck at the reg_supply_power row's point, on a clean copy and on a copy with the P1 length slip | `signoff sim signoff/calboost.toml regulate --corner tt --at vdd=1.2 --at temp=27 --at stop_at=2.5e-6 -j 1` |
| The same, whole deck, on the copy with the P1 length slip | `signoff sim signoff/calboost.toml regulate --corner tt --at vdd=1.2 --at temp=27 -j 1` |
| The stalled cycle deck of the CI run's fault check, shifter slip, ff_hot, rerun by hand with more nodes saved | `SPICE_USERINIT_DIR=RUN/spice ngspice -b` on its run.sp, stopped at 0.645 us |

Each patched copy held the tracked files and the drawn core's GDS, with the patch applied by `patch -p1`. Every signoff sim run here, like CI, simulated the pump core from the netlist extracted from its layout and the other blocks from their schematics; the hand runs used the cell netlist of a signoff run, which is the same. With -j 1 and a shared machine, the fault check's runs of the patched copy took 1892 s for the shifter slip (three cycle runs) and 1121 s for the P2 slip (three regulate runs stopped at 1.6 us), and each judged its row failed at the corners above. Run with --only faults, signoff then starts a run of the clean tree, which began with the wake bench. That part was stopped after its first wake runs, so neither check gave its own verdict. We expect a whole run, as in CI, to take the clean rows from its own spec check, as the fault times of earlier CI runs suggest.

## The shifter fault in CI

The first CI run with these faults, on a clean clone of 443b6b4, did not count the shifter slip. Under it the cycle bench counted 2 errors at ss_cold and none at tt, but at ff_hot ngspice stopped with timestep too small at 0.644 us in the substrate pnp of S1, and a run without a value voids the row at every corner, so the function item never went from pass to fail. The P2 slip was caught there at every corner (3.157, 3.042 and 3.172 V).

The cycle bench runs its deck once, so the same stall would come again. We tried the regulate bench, which runs a deck stopped by a timestep stall again with its next settings and prints the settled level whether or not PG rises. On a patched copy at ss_cold and 1.08 V it settled at 1.166 V, far below row reg_level's 2.771 V, with 0.419 mW of supply power, at its first attempt. At ff_hot and 1.08 V all three attempts stopped with timestep too small in the substrate pnp of S1 (at 0.689, 1.187 and 0.326 us), both for the whole deck and for the deck stopped at 1.6 us (`signoff sim signoff/calboost.toml regulate --corner ss_cold --at vdd=1.08 -j 3`, and the same at ff_hot). So that row would be voided too. The entry stays aimed at the function row, and signoff/pending lists the miss. The clean circuit runs at ff_hot in both benches, so the stall comes with the slip.

A third attempt aimed the slip at the supply_power row, whose only point is tt at 1.2 V and 27 C, where the shifters still flip and no ff_hot run would be needed. The wake deck stopped there too, with timestep too small in the substrate pnp of S1 at 1.149 us, so that row would have no value either (run in section Runs).

We reran the CI's stalled cycle deck at ff_hot by hand with the windows, the shifter outputs and the pump nodes saved. It stopped at the same time point, 0.644112 us. Up to there the windows opened in every half period (A13 and A2 once each per 40 ns period, the shifter outputs P1_HIGH and P2_HIGH switching on time), and VOUT had reached 3.60 V; the stall came 0.5 ns after P2's rising edge at 643.7 ns. The waveform shows nothing abnormal before it, and we have not found what in the slip sets off the stall. With the cycle, regulate and wake benches each stopped by it, on three rows, the shifter fault stays a listed miss in signoff/pending, and the P1 length slip is the clock generator's model-moving fault that CI catches.
