# Level-shifter node below ground

The stress run at tt and 1.32 V put 2.92 V across the gate of a level-shifter PMOS in the FB13 driver, 2.86 us into the run. When the window input falls, its 4 um NMOS turns off and its gate-drain overlap pulls the latch node that it held at ground down with it. Only the 0.5 um PMOS holds that node, so it went to -0.47 V while VBST was at 2.43 V.

A cap_cmim load on each latch node divides the kick. With 20 fF the node stayed above -0.15 V (stress, tt), but VBST fell by 0.13 V at 1.08 V (wake, tt) because the loads swing to VBST every cycle. 10 fF was kept. In the CI stress runs at 1.32 V the latch nodes then stay above -0.23 V at tt, ss_cold and ff_hot, and the largest gate voltage on a level-shifter PMOS is 2.58 V.
