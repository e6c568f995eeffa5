# Booster short of 2 VDD at ss_cold

At ss_cold and 1.08 V the wake bench gave a settled VBST of 1.761 V, 82% of 2 VDD, and a rise time of 0.405 us. With both flying capacitors at 18.5% of their area VBST fell below VDD and PG never rose, because nothing held VBST up while the pump ran (note on the doubler fault cliff).

## Cause

We ran the wake deck directly in ngspice at ss_cold and 1.08 V with the flying nodes saved, stopped at 1.4 us, and read the settled periods from 1.2 to 1.4 us. Of the 2.16 V that an ideal doubler gives, VBST lost 0.40 V in three parts.

| Loss | Before | Reading |
|---|---|---|
| Flying node short of VDD at the end of its refill | 0.164 V | low level 0.916 V |
| Swing lost at the clock edge | 0.10 V | the node rose from 0.916 to 1.896 V on a 1.08 V clock |
| Droop while the node feeds VBST | 0.13 V | 1.896 to 1.767 V, so 0.19 pC out of 1.5 pF each half period |

The refill is the largest part and also the one that sets the others. Each doubler NMOS takes its gate from the opposite flying node, so its drive at the end of a refill is the clock swing less that node's droop. That was 1.768 V on the gate against 0.915 V on the source, 0.85 V, with the source 0.9 V above the substrate. At -40 C this sits below the thick-oxide threshold with its body effect, so every refill ends in subthreshold. The node's slope fell from 19 mV/ns at 0.96 V of drive to 1 mV/ns (about 1.6 uA) at 0.85 V, roughly a decade of current for every 80 mV. The clock's duty is not the limit. BCLK and BCLK_B are complementary, so each node already has a full 20 ns half period, and in subthreshold a longer refill gains little.

The level at which the refill balances the charge drawn is set by the body effect. A node that ends higher raises its own threshold, so any gain in drive or in current lifts the low level several times over. That is why widening the NMOS from 4 to 12 um earlier lifted VBST by 0.13 V (note on the weak booster at ss_cold). A larger flying capacitor helps twice, because less droop is also more drive.

With both capacitors at 13.6 um square (0.28 pF) the 0.19 pC drawn each half period would droop a node by about 0.7 V, which leaves the NMOS no drive at all, so the doubler stops pumping instead of settling lower.

## Fix

| Device | Before | After | Reason |
|---|---|---|---|
| XCFLYA, XCFLYB | 31.6 um square, 1.5 pF | 44.7 um square, 3 pF | half the droop, so more NMOS drive |
| XMNA, XMNB | 12 um, 4 fingers | 24 um, 8 fingers | twice the subthreshold current at the same drive |
| XCWFA, XCWFB | 5 fF | 7 fF | wire along the larger plate |
| XMCL (new) | | thick-oxide NMOS diode from VDD to VBST, 4 um | keeps VBST above VDD less a threshold if the doubler weakens |

The doubler PMOS are unchanged. At the end of each transfer the high flying node was within 1 mV of VBST. The clamp's gate and drain are on VDD, so it is off once VBST passes VDD and cannot discharge it. Its largest oxide voltage in the stress bench is 1.32 V, gate to bulk. The two capacitors add about 2000 um2.

In a direct run with the doubler change and the clamp, but still 5 fF on the flying nodes, the flying node ends its refill at 1.078 V, rises 1.023 V at the clock edge and droops 0.087 V, and VBST settles at 2.006 V before each edge (2.001 V averaged over the ripple).

## Runs

Every bench run simulates the extracted pump core, with the other blocks as schematics. The layout was drawn with `make layout` before the first of them.

| Run | Command | Netlist |
|---|---|---|
| wake ss_cold | `signoff sim signoff/calboost.toml wake --corner ss_cold --at vdd=1.08 -j 1` | changed |
| wake tt | `signoff sim signoff/calboost.toml wake --corner tt --at vdd=1.2 -j 1` | changed |
| wake tt 1.08 | `signoff sim signoff/calboost.toml wake --corner tt --at vdd=1.08 --at temp=27 -j 1 --out build/w_tt` | changed |
| wake ff_hot | `signoff sim signoff/calboost.toml wake --corner ff_hot --at vdd=1.08 --at temp=125 -j 1 --out build/w_ff` | changed |
| mismatch | `signoff sim bench/mismatch.toml wake --corner ss_cold --samples 10 -j 2 --out build/mm_wake` | changed |
| stress ss_cold | `signoff sim signoff/calboost.toml stress --corner ss_cold --at vdd=1.32 -j 1` | changed |
| stress tt | `signoff sim signoff/calboost.toml stress --corner tt --at vdd=1.32 -j 1 --out build/s_tt` | changed |
| stress ff_hot | `signoff sim signoff/calboost.toml stress --corner ff_hot --at vdd=1.32 -j 1 --out build/s_ff` | changed |
| fault wake | the wake ss_cold command with `--at temp=-40` added, on a copy with the doubler's planted fault applied | changed, FLYB 4.47 um wide |
| fault cycle | `signoff sim signoff/calboost.toml cycle --corner ss_cold -j 1`, on the same copy | changed, FLYB 4.47 um wide |
| fault cycle tt, fault cycle ff_hot | the same with `--corner tt` and `--corner ff_hot` | changed, FLYB 4.47 um wide |
| clean cycle | `signoff sim signoff/calboost.toml cycle --corner ss_cold -j 1 --out build/cyc_clean_ss` | changed |
| wrong clock ss_cold | `signoff sim signoff/calboost.toml cycle --corner ss_cold -j 1 --out build/cyc_ss`, on a copy with the booster's new planted fault applied | changed, FLYB on BCLK |
| wrong clock tt | the same with `--corner tt` and `--out build/cyc_tt` | changed, FLYB on BCLK |
| weak | the wake ss_cold command on a copy with both flying capacitors at 13.6 um square | changed, both 13.6 um |
| clamp op | XMCL alone in ngspice at mos_ss and -40 C, VDD 1.08 V, operating points and a sweep of VBST | changed |

The two `--at` of the wake ff_hot and wake tt 1.08 runs give one point each, at the corner's temperature and 1.08 V, so their supply power row was judged there and not at 27 C and 1.2 V. The wake ss_cold and wake tt runs were stopped before they finished, and their post was run on the raw file of the point at the corner's own temperature and the named supply, with the bench's own script. The weak run's -40 C point was run in ngspice from the deck that the bench had written, with the bench's command. The before figures are those of the same benches on the unchanged netlist, as calboost (section Results), the calboost mismatch record and the note on the doubler fault cliff give them. They were not run again for this note.

## Figures

| Figure | Before | After | Run |
|---|---|---|---|
| VBST, settled, ss_cold, 1.08 V | 1.761 V (82% of 2 VDD) | 2.000 V (92.6%) | wake ss_cold |
| VBST, direct run, ss_cold, 1.08 V | 1.761 V | 2.001 V | wake deck in ngspice |
| VBST, settled, ff_hot, 1.08 V | 1.897 V | 2.000 V | wake ff_hot |
| VBST, settled, tt, 1.08 V | 1.898 V | 2.004 V | wake tt 1.08 |
| VBST, settled, tt, 1.2 V | 2.112 V | 2.224 V (92.7%) | wake tt |
| VBST over ten mismatch samples, ss_cold, 1.08 V | 1.757 to 1.769 V | 1.9995 to 2.0009 V | mismatch |
| Rise time, ss_cold, 1.08 V | 0.405 us | 0.390 us | wake ss_cold |
| Rise time, ff_hot, 1.08 V | 0.283 us | 0.281 us | wake ff_hot |
| Rise time, tt, 1.08 V | 0.321 us | 0.318 us | wake tt 1.08 |
| Rise time, tt, 1.2 V | not on record | 0.234 us | wake tt |
| Rise time over ten mismatch samples, ss_cold, 1.08 V | 0.402 to 0.413 us | 0.388 to 0.394 us | mismatch |
| Output over supply, ss_cold, 1.08 V | 1.955 V | 1.956 V | wake ss_cold |
| Output over supply, tt, 1.08 V | 1.963 V | 1.964 V | wake tt 1.08 |
| Output over supply, ff_hot, 1.08 V | 1.957 V | 1.958 V | wake ff_hot |
| Least source-gate drive of S1, S2, S3, ss_cold | 1.26, 1.12, 1.28 V | 1.42, 1.28, 1.44 V | wake ss_cold |
| Least source-gate drive of S1, S2, S3, tt, 1.08 V | 1.34, 1.19, 1.38 V | 1.42, 1.26, 1.45 V | wake tt 1.08 |
| Least source-gate drive of S1, S2, S3, ff_hot | 1.31, 1.15, 1.38 V | 1.38, 1.22, 1.45 V | wake ff_hot |
| Least source-gate drive of S1, S2, S3 over the samples | 1.25, 1.10, 1.27 V | 1.42, 1.26, 1.44 V | mismatch |
| Least window width, ss_cold | 12.8 ns | 12.8 ns | wake ss_cold |
| Least window width over the samples | 12.5 ns | 12.5 ns | mismatch |
| Largest oxide voltage, ss_cold, 1.32 V | 2.657 V | 2.685 V | stress ss_cold |
| Largest oxide voltage, tt, 1.32 V | 2.564 V | 2.686 V | stress tt |
| Largest oxide voltage, ff_hot, 1.32 V | 2.554 V | 2.678 V | stress ff_hot |
| Supply power, tt, 1.2 V | 0.176 mW | 0.183 mW | wake tt |
| Cycle errors, ss_cold | 0 | 0 | clean cycle |
| Cycle errors with the planted fault, ss_cold | 2 (FLYB at 3.16 um for 31.6 um) | 0 (FLYB at 4.47 um for 44.7 um) | fault cycle |
| Cycle errors with the planted fault, tt | not on record | 0 | fault cycle tt |
| Cycle errors with the planted fault, ff_hot | 0 | 0 | fault cycle ff_hot |
| Cycle errors with FLYB on BCLK, ss_cold and tt | | 2 and 2 | wrong clock ss_cold, wrong clock tt |
| VBST and rise time with the planted fault, ss_cold, 1.08 V | no PG (FLYB at 3.16 um) | 1.445 V, 0.505 us | fault wake |
| VBST with 13.6 um flying capacitors, ss_cold, 1.08 V | 0.950 V, no PG in 3 us | 0.941 V, no PG in 3 us | weak |

All three stress runs are within the specification's 3.0 V. In each the largest oxide voltage is on the window 13 driver's output pair, gate to drain, so it bounds every booster device. Of the changed devices the doubler NMOS come next, at 2.57 to 2.58 V gate to bulk, and the clamp sees 1.32 V. These per-device figures were read from the stress runs' raw files with the stress bench's own device list.

The mismatch run's nominal point at ss_cold and 1.08 V gave the same figures as wake ss_cold. Every sample meets every row that the mismatch run judges, with the slowest rise 0.394 us against the 0.45 us that we aimed for and the lowest VBST 1.9995 V against 90% of 2 VDD, 1.944 V.

## The planted fault

The doubler's planted fault types one flying capacitor a tenth as wide as drawn. On the new netlist that is FLYB at 4.47 um for 44.7 um, about 0.3 pF against 3 pF. The doubler then still pumps and VBST settles at 1.445 V at ss_cold and 1.08 V. In the cycle bench at ss_cold PG rises 0.505 us after the first enable and 0.402 us after the second, against 0.390 and 0.359 us without the fault (clean cycle), so the function row counts no error. The cycle bench with the fault also counts none at tt and ff_hot, where PG rises within 0.234 and 0.181 us (fault cycle tt, fault cycle ff_hot). So the stronger doubler no longer fails any gating row under that slip. In the wake bench it misses only the stretch rise-time row (0.505 against 0.5 us), which gates nothing, and its drive of S2 falls to 0.88 V. We left the booster as it is and planted another slip in it instead. The second flying capacitor is copied from the first with only its top node renamed, so it hangs on BCLK instead of BCLK_B and both flying nodes move together. With that slip the cycle bench counts 2 errors at ss_cold and 2 at tt, since VOUT stays near VDD (1.07 V at 1 us at ss_cold) and PG never rises (wrong clock ss_cold, wrong clock tt). The booster's fault entry now names that patch, still aimed at the function row.

## Clamp and a weakened doubler

With both flying capacitors at 13.6 um square VBST sat at 0.941 V at ss_cold and 1.08 V (weak). The clamp's threshold at ss and -40 C is 0.717 V with its source at ground, and 0.896 V with its source at that VBST, through the body effect (clamp op). So VDD less the clamp's threshold is 0.18 V there, and VBST stayed 0.76 V above it. The requirement that VBST never falls below VDD less a threshold holds, but the clamp did not act. Swept on its own, the clamp carries 1 uA at a VBST of 0.32 V and 10 uA at 0.24 V, so it is a floor near 0.3 V, not a hold at VDD.

What still fails is the pump. In the weak run's raw file FB13 and FB2 swing only between about 0.7 and 1.1 V once enabled, and the gate of S1 never falls below 0.65 V, so the windows never open fully. VOUT reaches only 0.98 V in 3 us, below VDD, and PG does not rise. We did not trace why the window drivers stop short, beyond noting that their level shifters and output stages run from the 0.94 V VBST. VBST was also only 0.77 V at enable, 100 ns after the supply ramp, so the idle precharge had not finished at ss_cold.

## Still open

A weakened doubler still stops the pump rather than slowing it. Holding VBST near VDD needs a switch with no diode drop, for example a PMOS from VDD to VBST whose gate is pulled low only while VBST is under VDD, or a doubler that keeps its drive when its capacitors shrink. Neither has been tried.
