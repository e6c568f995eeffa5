# Detector: PG glitch as the hysteresis engaged

The first hysteresis switch was placed between the source of the extra tap-side device and the comparator tail. While the switch was open, that source node floated up to about 0.86 V, well above the 0.49 V tail. When the comparator tripped and the switch closed, the stored charge lifted the tail for a moment, and on the detector bench at tt PG rose, fell and rose again within 7 ns of the rising crossing. The falling-threshold measure caught that glitch instead of the real falling trip point.

The switch now sits between the drain of the extra device and o1, and the source of the extra device is tied to the tail. No node is left to float away from its operating point. PG now crosses once on each ramp and once on the step in the seven runs whose waveforms were counted (tt, ss_cold, ff_hot, three corner crossings and two mismatch samples).
