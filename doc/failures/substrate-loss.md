# Substrate loss above 10% at ff_hot

On the schematic core, after the gate reset and booster repairs, the wake bench gave 15.0% of the wake charge lost through the switches' substrate pnp at ff_hot and 1.08 V, 10.0% at tt and 1.2 V, and 4.0% at ss_cold and 1.08 V, against the plan's 10% bound. On the extracted core of that time the CI run gave 11.2%, 7.6% and 2.9% (6.4% at tt and 1.08 V), because the wiring capacitance of nodes 1 and 2 (about 180 fF each) softens the charge sharing. ff_hot was still over the bound.

Reading each pnp's charge cycle by cycle at ff_hot shows that the loss is spent in the first five cycles after enable (about 12, 8, 5, 3 and 1 pC). In those cycles the charge-sharing drop across a switch at the start of its window is near one VDD, so its p+ source conducts into a well that is tied to OUT, the lower terminal at that moment. S2 takes about half of the loss, S1 about 40% and S3 the rest. The peak substrate current is about 5 mA.

Two changes that looked related did not move it. The repaired gate reset and the booster precharge together took it from 15.2% to 15.0%. A third attempt widened S1 to S3 from 30 to 45 um (with the bootstrap capacitors scaled for the same k, and the pnp emitters scaled with the source junctions). It made the loss worse, 16.3% at ff_hot on the schematic core, because the junction grows with the switch, and it was not kept. The drop is set by the charge sharing, not by the switch resistance. A fourth attempt, on the extracted core, put 200 fF MIM capacitors from nodes 1 and 2 to VSS in the pump wrapper, since the wiring capacitance of the drawn core had already lowered the loss from 15.0% to 11.2%. The wake at ff_hot and 1.08 V (`signoff sim signoff/calboost.toml wake --corner ff_hot --at vdd=1.08` on a copy with the capacitors) gave 10.8%, with the output over supply down from 2.006 to 1.960 V and the rise time up from 0.344 to 0.349 us. The loss falls by only about 0.4 points for each 200 fF while the output pays for it, so the capacitors were not kept. The fix, the fifth attempt, switches each well to the higher of IN and OUT. Two 2 um PMOS sit in each switch well with their drains on the well: WA from IN, gated by OUT, and WB from OUT, gated by IN. Whichever terminal is higher by a threshold pulls the well up to itself, so neither p+ junction is forward-biased by more than the charge-sharing edge outruns the selector. The pnp in the wrapper now has its base on the switched well (ports W1 to W3 of the core) and one emitter on each side. On the schematic core the wake at ff_hot and 1.08 V gave 0.36% (`signoff sim signoff/calboost.toml wake --corner ff_hot --at vdd=1.08 --schematic`), and on the redrawn, extracted core 0.98% (the same command without `--schematic`). The CI run gives SUBSTRATE_FIGURES. The switches' drives rose too, because the wells no longer sit a diode drop above the channel early in each window.

The pump nodes no longer drain into VOUT through the wells after disable, so the discharge block now discharges them as well (failure note on the pump nodes left charged).
