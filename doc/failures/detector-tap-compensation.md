# Detector: tap lag once the regulator hangs on VFB

The regulator takes its feedback from VFB, the divider node one unit below the tap, and its two input gates (the error amplifier's 4 by 4 um pair device and the approach comparator) load that node with roughly 150 fF. Through one 80 kOhm unit the tap sees most of that as extra capacitance to VSS, so the speed-up capacitors no longer set the 0.32 ratio on a fast edge. The tap then jumped to about 0.24 of a VOUT step and crept the rest of the way with the divider's own time constant of about 0.2 us.

Two runs showed it. In the wake bench at ss_cold and 1.08 V the rise time went from 0.486 us (the extracted-core figure before the regulated mode) to 0.525 us, with PG 185 ns after VOUT crossed 2.5 V. In the regulate bench at ff_hot and 1.32 V VOUT stood at 2.81 V while VFB read 0.663 V instead of 0.787 V, so the regulator's approach comparator tripped two pump steps late and VOUT reached 3.155 V.

To separate the causes the wake bench was run at ss_cold and 1.08 V on copies of the netlists (`signoff sim` on a scratch configuration whose library pointed at the copy):

| Copy | Rise time |
|---|---|
| every change of the regulated mode | 0.525 us |
| without the opening guard's level shifter | 0.529 us |
| with the booster as before its wire loads | 0.527 us |
| both of the above | 0.527 us |
| the regulator's VFB input left off the divider | 0.512 us |

Neither the level shifter nor the booster's new wire loads explain it. The VFB load alone cost 13 ns, and the rest came from the same mismatched tap, which was already slightly slow before.

The bottom speed-up capacitor XCB was cut from 256 fF (13 by 13 um) to 135 fF (9.5 by 9.5 um). On a 2.0 to 2.4 V step with the regulator attached (the divider, comparator and regulator in a scratch deck, run directly in ngspice), the tap now lies within 1.5% of its final level 30 ns after the step at tt, ss_cold and ff_hot, with the regulator's bias on or off, where it was 3.4% low before. The threshold on the slow ramp does not depend on these capacitors. With the new value the wake bench gives 0.409 us at ss_cold and 1.08 V.

The detector's own benches (the detector bench and the model's detector fit) had stood in for the regulator with a grounded 8 by 2 um NMOS gate on VFB. That gate is larger than the regulator's inputs as they load VFB, so with the smaller XCB the tap lagged in those benches alone. The model's fitted PG delay at tt came out at 101 ns and the model's rise time missed the transistors' by 17.9 to 30.9% at the three corners (CI run on a clean clone), against the specification's 10%. Both benches now instantiate the regulator itself, held off as in normal mode. The detector bench's step delay at tt is then 16.1 ns, the model's fitted PG delay 42 ns, and the model agreement at tt 5.8% (`signoff sim signoff/calboost.toml detector --corner tt --samples 0` and `... model --corner tt`).
