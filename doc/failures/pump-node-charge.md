# Pump nodes left charged after disable

With the switch wells tied to OUT, node 2 drained into VOUT through S3's source junction whenever the discharge stack pulled VOUT down, so every wake started with node 2 within a diode drop of VOUT (0.53 V at ff_hot and 1.32 V, 0.75 us after disable). Once the wells followed the higher terminal, that path was gone. The cycle deck at tt, run directly in ngspice on the schematic core with the pump nodes saved, showed node 2 holding 2.31 V for the whole 1.1 us between disable and the second enable while VOUT was already at 0 V.

The second enable then starts with node 2 near 2 VDD. Its first P2 edge lifts it by another VDD while VOUT is still low, and S3's auxiliary device (gate on node 2, source on VOUT) carries the difference. The stress bench at tt and 1.32 V on the schematic core gave 3.86 V on that device at 2.52 us, against the specification's 3.0 V oxide limit.

The first repair put a cascoded stack, built like the output's (4 um devices, the upper gate on VDD), on each pump node, driven by the same DISCHARGE signal. On the extracted core at ss_cold and 1.08 V (cycle deck run directly in ngspice with the pump nodes saved) node 1 fell below 30 mV 175 ns after disable and node 2 after 265 ns, while VOUT took about 450 ns to fall below 0.1 V. The same deck at ff_hot and 1.32 V then drew 138 uA from VDD while disabled. A13_AUX is low while the pump is idle, so S1's auxiliary device ties G1 to node 1, and as the stack pulled node 1 down, G1 followed it and S1 fed the stack from VDD.

Only node 2 is discharged now, and the pump wrapper exports N2 for the stack. Node 1 rests at VDD through S1, as it did before. At ff_hot and 1.32 V the supply current while disabled (mean from 0.75 to 1.09 us after disable) is 7.6 uA, against 14.6 uA for the design before the well switching, run the same way. The stress bench at tt and 1.32 V gives 2.831 V (`signoff sim signoff/calboost.toml stress --corner tt`), at the first enable. The worst device is now S2's well selector WA (gate on node 2, source on node 1), in the second cycle after enable: node 1 is lifted to 2 VDD while node 2 is pushed just below ground. The old wells clamped that difference to a diode drop, which was the substrate loss itself.
