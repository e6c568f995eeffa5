# S3 gate left low in the second wake-up

The first stress run at 1.32 V gave 2.98 V at ss_cold, 22 mV under the oxide limit, on S3's pass device 180 ns after the second enable (stress bench). VBST was still at 2.39 V from the first wake-up. Before the window opened, S3's gate sat at 1.7 V while VOUT was at 2.4 V. Its auxiliary device, gated by node 2, only conducts once VOUT is a threshold above the low level of node 2. Early in a wake-up that difference is below 0.5 V, so the gate keeps the level left by the last window and is never reset to VOUT. The window then pushed it down by 1.6 V to 0.12 V while node 2 was still near 3 V.

The reset cannot be made stronger without breaking the auxiliary device's oxide limit or its turn-off during the window, so the push was lowered instead. The bootstrap capacitor went from 127 fF to 105 fF. The measured gate swing over the FB swing was 0.67 with 127 fF, because the pass gate shows only about 62 fF while it turns on. With the same 62 fF, 105 fF gives about 0.63. The next stress runs gave 2.64 V at tt, ss_cold and ff_hot, now set by S1's auxiliary device at 2 VDD, which is expected.
