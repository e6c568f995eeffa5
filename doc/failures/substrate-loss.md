# Substrate loss above 10% at ff_hot

On the schematic core, after the gate reset and booster repairs, the wake bench gave 15.0% of the wake charge lost through the switches' substrate pnp at ff_hot and 1.08 V, 10.0% at tt and 1.2 V, and 4.0% at ss_cold and 1.08 V, against the plan's 10% bound. On the extracted core the CI run gives 11.2%, 7.6% and 2.9% (6.4% at tt and 1.08 V), because the wiring capacitance of nodes 1 and 2 (about 180 fF each) softens the charge sharing. ff_hot is still over the bound, so the item stays open and listed in signoff/pending.

Reading each pnp's charge cycle by cycle at ff_hot shows that the loss is spent in the first five cycles after enable (about 12, 8, 5, 3 and 1 pC). In those cycles the charge-sharing drop across a switch at the start of its window is near one VDD, so its p+ source conducts into a well that is tied to OUT, the lower terminal at that moment. S2 takes about half of the loss, S1 about 40% and S3 the rest. The peak substrate current is about 5 mA.

Two changes that looked related did not move it. The repaired gate reset and the booster precharge together took it from 15.2% to 15.0%. A third attempt widened S1 to S3 from 30 to 45 um (with the bootstrap capacitors scaled for the same k, and the pnp emitters scaled with the source junctions). It made the loss worse, 16.3% at ff_hot on the schematic core, because the junction grows with the switch, and it was not kept. The drop is set by the charge sharing, not by the switch resistance. A fourth attempt, on the extracted core, put 200 fF MIM capacitors from nodes 1 and 2 to VSS in the pump wrapper, since the wiring capacitance of the drawn core had already lowered the loss from 15.0% to 11.2%. The wake at ff_hot and 1.08 V (`signoff sim signoff/calboost.toml wake --corner ff_hot --at vdd=1.08` on a copy with the capacitors) gave 10.8%, with the output over supply down from 2.006 to 1.960 V and the rise time up from 0.344 to 0.349 us. The loss falls by only about 0.4 points for each 200 fF while the output pays for it, so the capacitors were not kept. The fix is to switch each well to the higher of IN and OUT with two cross-coupled PMOS and to give the pump nodes their own discharge path, which redraws the core. The rows that the loss affects (rise time, output, power, energy) are simulated with the pnp in place.
