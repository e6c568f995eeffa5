# Doubler: steep loss of VBST with a small flying capacitor, and a fault that gave no value

The first entry for the doubler's planted fault (one flying capacitor typed 3.16 um wide for 31.6 um) named the rise-time row. At ss_cold and 1.08 V VBST then stays near VDD and VOUT creeps to only 2.40 V in 3 us, so PG never rises, the wake bench gives no rise time, and the clean-clone CI run failed its fault check, which counts only a row that goes from pass to fail with a value.

Milder slips did not reach the 1 us limit in wake runs at ss_cold and 1.08 V on patched copies: one flying capacitor at 20% or 43% of its area gave 0.72 and 0.51 us, both at 43% gave 0.65 us, the P1 driver's last stage with one finger gave 0.56 us, and a smaller reservoir, a weaker doubler NMOS and a larger phase-gap capacitor stayed under 0.49 us. Both capacitors at 18.5% let VBST fall to 0.94 V, below VDD. The cause is that nothing holds VBST at VDD while the pump is enabled, so once the flying capacitor can't replace what the shifters draw, the doubler stops pumping rather than settling lower.

The fault now names the function row, whose cycle bench counts the two enables without PG within 1 us at ss_cold. The doubler itself is unchanged, since every row holds with margin at the drawn size. A clamp that keeps VBST at VDD would make the loss gradual, and is noted in the datasheet's known limits.

With the well resistors in the core, the same slip on FLYA stopped the cycle bench at ff_hot with ngspice's 'Timestep too small' at 282 ns, in the substrate pnp of S1, so the function item gave no value there and the fault check did not count the miss at ss_cold (CI run of the resistor core). The clean circuit runs at ff_hot without trouble. The slip was moved to FLYB, which is the same mistake on the other capacitor: the cycle bench then gives 0 errors at ff_hot and 2 at ss_cold (`signoff sim signoff/calboost.toml cycle` on a patched copy).

Since the booster's flying capacitors grew to 3 pF, a capacitor typed a tenth as wide no longer fails any gating row, and the booster's planted fault is now its second flying capacitor on the wrong clock (failure note on the booster short of 2 VDD).
