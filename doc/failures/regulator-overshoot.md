# Regulated wake: overshoot at 1.32 V

With REG high the pump must stop lifting VOUT near VREG = 2.857 V, and the regulate bench judges the highest VOUT from enable to the load step at 1.32 V against 3.0 V. At ff_hot and 1.32 V each pump step near the top is about 0.28 V, so the amplitude has to come down a step or two before VOUT gets there. Three versions of the regulator missed that.

**The loop took over at PG.** The first regulator held VDRV at VDD through its bypass until PG, then preset its integrator to VREF (VDRV at 9/8 VREF) and closed the loop. In the regulate bench at ff_hot and 1.32 V VOUT crossed 2.5 V at 248 ns but PG rose only at 332 ns, by which time two full-amplitude steps had taken VOUT to 3.025 V, and the peak was 3.028 V. The detector needs that long because the first step lands just above its threshold with little overdrive.

**An approach comparator, with the tap lagging.** A small comparator in the regulator now compares VFB with VREF through a pair whose VFB device is eight times wider, so it trips about 70 mV (at 27 C) below VREF at VFB, and the loop takes over at the earlier of that and PG. The first run of it gave 3.155 V. The comparator tripped only at 2.81 V because the divider's tap and VFB lagged VOUT (failure note on the detector tap). With the tap repaired it tripped at 2.54 V.

**The integrator wound up on the approach.** VDRV then dropped to about 0.85 V at once, but VOUT stalled near 2.52 V for two periods and took 0.3 us more to reach VREG. All that time VFB sat below VREF, the error amplifier's output ctrl climbed from 0.786 to 0.858 V, VDRV followed to about 1.0 V, and VOUT went on to 3.117 V.

A zero was added, a resistor in series with the integrating capacitor. On the approach the error amplifier's output current raises ctrl by I Rz above the capacitor's level, and that share falls away as the error closes, so VDRV comes down while VOUT is still rising. With Rz Cc at 0.3 us, longer than the last steps of the wake take, the proportional share falls faster than the integrator winds up. The first variants below were run on the regulate deck at ff_hot and 1.32 V, cut at 1.5 us and run directly in ngspice from the signoff run folder with the regulator's cell edited. The peak is the highest raw VOUT and the settled level the period average at 1 us.

| Variant (degenerated pair, 2 uA tail) | Peak | Settled at 1 us |
|---|---|---|
| 1.5 pF, no zero (the third version above) | 3.117 V (4 us run) | |
| 4 pF, no zero | 3.079 V | |
| 1.5 pF, no zero, buffer gain 1 (VDRV preset to VREF) | 3.014 V | |
| 1.5 pF with 100 kOhm | 2.997 V | |
| 1.5 pF with 150 kOhm | 2.936 V | 2.923 V |
| 2.5 pF with 80 kOhm | 2.911 V | 2.899 V |
| 4 pF with 50 kOhm | 2.870 V | still rising (2.862 V at 1.5 us) |
| 1.5 pF with 200 kOhm | 2.899 V | 2.890 V |

Those runs hid three more faults, which the whole regulate bench at every corner then showed.

- The degenerated pair had a DC gain near 5, so the level fell with the VDRV that the loop had to hold (2.778 V at ss_cold and 1.08 V, 2.864 V at tt and 1.32 V). The pair is now undegenerated at 0.5 uA a side, with 3 pF and 100 kOhm for the same crossover and zero.
- The preset held ctrl at VREF but not the capacitor behind the zero, which charged through the zero's resistor with a 0.3 us time constant. A few hundred ns after the enable the capacitor held only 0.51 V, so at the handover ctrl fell to 0.59 V and VDRV to 0.67 V, and VOUT sank to 2.45 V at ss_cold and 1.08 V, below PG's falling threshold. The zero's node is now held at VSS too, and the amplifier runs under the preset. The low start had also kept the overshoot down in the variants above.
- With its output stage held off until the handover, the VDRV buffer's pull-up took tens of ns to turn on while the drivers pulled VDRV down, and PG fell once at ff_hot and 1.2 V. The buffer now runs from REG_ON, under the bypass.

With the preset correct, VOUT peaked at 3.100 V at ff_hot and 1.32 V. The buffer's 24 to 4 mirrors put VDRV 80 mV above ctrl there, and the zero added about 0.1 V, so the ceiling came out near 1.0 V. The buffer's VDRV-side input device is now four times wider than its ctrl side, which puts VDRV 35 to 60 mV below ctrl, more when hot. Run as above for 1 us at ff_hot and 1.32 V, the skew gave 2.910 V with a four-times device and 2.881 V with eight times. Four times was kept, because at ss_cold and 1.08 V ctrl must rise above VDRV by the skew, and the amplifier's output reaches only about 0.98 V there. In the whole regulate bench (`signoff sim signoff/calboost.toml regulate --corner CORNER`) the peak at 1.32 V is now 2.884 V at tt, 2.910 V at ff_hot and 2.881 V at ss_cold. The ss_cold run at 1.32 V needed the deck's step held to 1 ns, since it stopped twice with timestep too small at S1's substrate pnp. The same deck at the ss process, 27 C and 1.32 V, a point that no row uses, stopped that way at 1.17 us. The cause of those stops, later ones at other corners, and how the bench now runs past them are in the failure note on the regulate bench's timestep stall. The ss, 27 C point has not been run again with those options.
