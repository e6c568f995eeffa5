# Switch gates not reset before their windows

The first whole circuit gave S1 and S2 much less source-gate drive than S3. At tt and 1.2 V the least drive over the ten settled periods (mean over each window of the higher channel terminal less the gate) was 0.83 V for S1, 0.79 V for S2 and 1.40 V for S3. At ss_cold and 1.08 V it was 0.71, 0.69 and 1.20 V, and the rise time there was 0.702 us.

S2's auxiliary device is gated by node 1. P1 rose and P2 fell on the same edge, so node 1 came up while node 2 was still high, the auxiliary device turned off, and G2 was left about one VDD above node 2's new low level. S1's 1 um auxiliary device had about 1.5 ns between the P1 edge and the window to pull G1 down one VDD, and stopped about 0.3 to 0.7 V short.

Two changes were made.

- The clock generator now lets each pumping plate rise only once the other has fallen below about VDD/3, through a sense inverter and two delay inverters (P1_DOWN, P2_DOWN). In the gap node 2 falls while node 1 is still low, so S2's auxiliary device takes G2 down to node 2. The same gap on the other edge gives S1's auxiliary device more time.
- The auxiliary devices of S1 and S2 went from 1 um to 4 um (two fingers). With only the wider S1 device, S1 rose to 1.0 V at tt, and with the gap to 1.25 V. S2 needed both the gap and the wider device. With a 1 um device and the gap alone it stayed at 0.90 V, because the first gap was only 0.4 ns long.

The windows lost about 1 ns to the gap at ss_cold (15.2 to 14.1 ns), which is still above the 12 ns budget.

After the repair the least drive is 1.33, 1.19 and 1.41 V at tt and 1.2 V, and 1.17, 1.06 and 1.21 V at ss_cold and 1.08 V. With the gap on the P1 edge only, the rise time at ss_cold was 0.516 us. The stress bench at 1.32 V then gave 2.61 V at tt, 2.62 V at ss_cold and ff_hot, and 2.63 V at ss, -40 C with the high MIM corner, all on S1's auxiliary device or a level-shifter sense device, so the complete reset costs no oxide margin.
