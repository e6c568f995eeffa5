# Whole-circuit operating point

The first wake run at tt stopped before the transient with "Transient op failed, timestep too small". Gmin stepping and source stepping both failed. Many nodes are held only by capacitors and by transistors in weak inversion: the bootstrapped switch gates, the doubler's flying nodes, VBST behind its precharge device, and the pumping nodes behind their wells. With almost no DC conductance at those nodes the Jacobian is close to singular.

The first attempt added `rshunt=1e12` to the simulator options, which puts 1 TOhm from every node to ground. The operating point then converged, but it was wrong. The gates of S2 and S3 have no DC path at all while the pump is idle, so the shunt pulled them to ground. Both switches were fully on, and a 40 uA path ran from VDD through the three switches into the discharge stack (VOUT sat at 0.09 V before enable). In silicon these gates sit near their own well, because the auxiliary device and the junction of its drain are the only leakage they see.

The shunt was removed. The whole-circuit benches now start from every node at zero (`uic`) with the supply ramping up in 10 ns, and give the circuit 100 ns before enable. The startup bench starts the same way, with its 1 us ramp. No bench takes an operating point of the whole circuit.
