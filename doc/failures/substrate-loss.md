# Substrate loss above 10% at ff_hot

On the schematic core, after the gate reset and booster repairs, the wake bench gave 15.0% of the wake charge lost through the switches' substrate pnp at ff_hot and 1.08 V, 10.0% at tt and 1.2 V, and 4.0% at ss_cold and 1.08 V, against the plan's 10% bound. On the extracted core of that time the CI run gave 11.2%, 7.6% and 2.9% (6.4% at tt and 1.08 V), because the wiring capacitance of nodes 1 and 2 (about 180 fF each) softens the charge sharing. ff_hot was still over the bound.

Reading each pnp's charge cycle by cycle at ff_hot shows that the loss is spent in the first five cycles after enable (about 12, 8, 5, 3 and 1 pC). In those cycles the charge-sharing drop across a switch at the start of its window is near one VDD, so its p+ source conducts into a well that is tied to OUT, the lower terminal at that moment. S2 takes about half of the loss, S1 about 40% and S3 the rest. The peak substrate current is about 5 mA.

Two changes that looked related did not move it. The repaired gate reset and the booster precharge together took it from 15.2% to 15.0%. A third attempt widened S1 to S3 from 30 to 45 um (with the bootstrap capacitors scaled for the same k, and the pnp emitters scaled with the source junctions). It made the loss worse, 16.3% at ff_hot on the schematic core, because the junction grows with the switch, and it was not kept. The drop is set by the charge sharing, not by the switch resistance. A fourth attempt, on the extracted core, put 200 fF MIM capacitors from nodes 1 and 2 to VSS in the pump wrapper, since the wiring capacitance of the drawn core had already lowered the loss from 15.0% to 11.2%. The wake at ff_hot and 1.08 V (`signoff sim signoff/calboost.toml wake --corner ff_hot --at vdd=1.08` on a copy with the capacitors) gave 10.8%, with the output over supply down from 2.006 to 1.960 V and the rise time up from 0.344 to 0.349 us. The loss falls by only about 0.4 points for each 200 fF while the output pays for it, so the capacitors were not kept. A fifth attempt switched each well to the higher of IN and OUT, as the plan proposed, with two cross-coupled 2 um PMOS in each well, and redrew the core. The loss fell below 1% at every corner (0.98% at ff_hot and 1.08 V on the extracted core), but the rise time at ss_cold and 1.08 V grew from 0.470 to 0.676 us, past the specification's 0.5 us stretch row. On the schematic core, switching only S1's well gave 0.590 us, only S2's 0.655 us, S1's and S2's 0.728 us and all three 0.737 us, against 0.479 us with every well on OUT. A well tied to OUT sits a few hundred millivolts below the channel while a switch transfers early in the rise, and that forward body bias carries the early transfers at ss_cold, where the bootstrapped gates still have little drive. The switched wells also stopped node 2 draining into VOUT after disable, and the stress bench then found 3.86 V on S3's auxiliary device at the second enable (schematic core, tt, 1.32 V), which a discharge stack on node 2 mended. A stack on node 1 as well drew 138 uA from VDD while disabled at ff_hot and 1.32 V (cycle deck run directly in ngspice with the supply current saved), because A13_AUX is low at idle, so S1's auxiliary device let G1 follow node 1 down and S1 fed the stack. Node 1 was then left undischarged. These wells were not kept.

The fix ties each well to OUT through a poly resistor (rppd, 0.5 by 4.5 um, about 2.3 kOhm) in the switch cell. Between edges the well follows OUT, so the forward body bias stays. When IN rises a diode drop above the well, the junction lifts the well instead of feeding a well that OUT holds down, so it conducts only briefly. The pnp in the wrapper now has its base on the well (ports W1 to W3 of the core) and one emitter on each side, since OUT can now rise above the well for a moment at a pumping edge. A sweep on the schematic core (ideal resistors, `signoff sim signoff/calboost.toml wake --schematic` at each corner and 1.08 V) gave 3.1% at ff_hot and a rise time of 0.480 us at ss_cold with 5 kOhm, and 2.2% and 0.501 us with 30 kOhm, so the drawn value was taken below 5 kOhm. With the drawn resistor, on the extracted core, the wake bench gives 3.5% at ff_hot and 1.08 V, 2.7% at tt and 1.08 V, 2.9% at tt and 1.2 V and 1.7% at ss_cold and 1.08 V, with rise times of 0.326, 0.387 and 0.486 us at ff_hot, tt and ss_cold (`signoff sim signoff/calboost.toml wake --corner CORNER`, the same runs as CI's). The output over supply fell by about 40 mV, to 1.956 V at ss_cold, and the supply power at tt rose from 0.157 to 0.170 mW, both well inside their rows.

The first drawing of the resistor failed DRC on M2.d (minimum Metal2 area), because the generator's via pad on the resistor's lower head is 0.36 by 0.37 um and nothing else joins it there. The layout script now widens that pad to 0.5 by 0.4 um.
