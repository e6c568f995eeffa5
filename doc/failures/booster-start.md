# Booster slow to start

At enable the doubler started with VBST at VDD less an NMOS threshold (0.48 V at ff_hot and 1.08 V) and its flying nodes at 0.15 and 0.49 V. The cross-coupled NMOS had little gate drive, so the flying nodes took about five cycles to reach a full VDD swing, and VBST only passed 1.25 V after 90 ns. In those cycles the windows swung far less than VDD and the switches barely turned on.

A small PMOS now ties VBST and each flying node to VDD while the pump is disabled. Its gate comes from a copy of the window driver, whose input is the inverse of the enable, so the gate sits at 0 V while idle and at VBST while running. From power-up with enable high, VBST is still 0 V, the gate follows it, and the same devices precharge VBST to VDD less a threshold before the driver turns them off. The NMOS precharge device was removed.

With the precharge VBST starts from VDD. The rise time at ss_cold and 1.08 V fell from 0.516 to 0.466 us (schematic core, in the same step as the gap delay on the P2 edge), and on the extracted core it is 0.470 us, inside the 0.5 us stretch row. The startup bench now prints vbst_ready_us, the time from the supply settling to VBST passing 1.5 VDD, which was 0.146 us at ss_cold (CI run, extracted core). The reservoir now returns to VDD at every disable, so the second enable of the stress bench no longer finds VBST at 2 VDD. The bench still runs that second enable.

The precharge did not reduce the substrate loss, which is set elsewhere (see the note on the substrate loss).
