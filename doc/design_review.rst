Design review
=============

The plan was read by reviewers who had no part in it and got only the requirements and the plan. They worked concrete cases through it and recomputed its budgets. The table keeps each fault that they could show, how the design answers it, and the run that covers it. Bench names are those of ``signoff/calboost.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - At ff_hot and 1.32 V the second transfer through S3 opens while node 2 is still rising from a gate that was reset to the old VOUT. With k = 0.8 the gate falls to about -1.4 V against 2 V at IN, so 3.4 V across the oxide.
     - Serious
     - The peak is budgeted as k VBST plus V(IN at the window) minus V(gate at its start). CB is sized for k near 0.6, and a window opens only after its rising plate has passed about 2/3 VDD (sense inverters on P1 and P2 in the clock generator).
     - stress bench, row oxide_stress, with steps of at most 50 ps through the first ten cycles of each enable.
   * - R2
     - When node 1 dips below VDD early in the rise, S1's source junction into its well conducts. That junction is the emitter of a vertical pnp, which sends about half of its current to the substrate, and the MOS model shows none of it.
     - Serious
     - A pnpMPA is placed beside each switch in the pump (emitter IN, base OUT, collector VSS), and the wake bench reports the charge it takes.
     - wake bench figure substrate_pc (unjudged), read at ss_cold with the rise_time row.
   * - R3
     - A doubler clocked by the non-overlapping pumping phases has both flying nodes at VDD in each gap, so its output PMOS return charge from the reservoir twice a cycle.
     - Serious
     - The doubler runs on its own complementary pair, the buffered gated clock and its inverse (BCLK, BCLK_B).
     - wake bench figure vbst_v (unjudged).
   * - R4
     - At ss_cold the thick-oxide level shifters are about five times slower than at ff_hot, so with open-loop guards a window would still be open when its node falls one VDD.
     - Serious
     - The pumping phase turns only after the closing window's boosted phase is back within a threshold of VBST, as FB13_DONE and FB2_DONE report from each driver, so the shifter's delay sits inside the loop.
     - row output_over_supply at ss_cold, and the wake bench's guard figures guard_open_ns, guard_close_ns and window_ns at the three corners (printed, not judged by a row).
   * - R5
     - Two synchronising flip-flops add two to the sequencer's count, an error of 2 against a limit of 1.
     - Serious
     - The sequencer subtracts its two synchroniser stages, and the waveform count is defined the same way (CLK rising edges after the enable edge up to the PG crossing).
     - selftest bench, row selftest_count.
   * - R6
     - A late or missing power-good makes the 8-bit count wrap, and a weak pump can pass the window.
     - Serious
     - The count saturates at 255 as a timeout, with a pass flag of 0 and done still asserted.
     - sequencer logic bench with PG stuck low (not built yet, listed in signoff/pending).
   * - R7
     - An auxiliary device gated by S1's constant IN stops with S1's gate a threshold above VDD, which leaves S1 little overdrive.
     - Minor
     - S1's auxiliary gate is A13_AUX, high from A13 until FB13 is back high and low otherwise, so the gate follows node 1 down to VDD before each window.
     - row rise_time at ss_cold.
   * - R8
     - Open-loop guards of 1.5 ns at ff_hot grow to 3.3 ns at ss_cold, leaving about 12 ns of window.
     - Minor
     - Switches and drivers are sized for a 12 ns window at ss_cold.
     - the guard check of R4.
   * - R9
     - Each pump node carries about 0.25 pF of bootstrap and gate capacitance, which costs output and power.
     - Minor
     - The budgets carry 0.09 V and 0.02 mW for it, and the schematic carries the bootstrap capacitors and estimated wire loads.
     - rows output_over_supply and supply_power.
   * - R10
     - Sixteen 1 pF units with a full ring of equal dummies do not fit the area budget.
     - Minor
     - Narrow dummy strips, and a core budget of 0.035 mm2.
     - the pump core's area, once drawn (not drawn yet, listed in signoff/pending).
   * - R11
     - At ff_hot rhigh is at its low corner and falls another fifth at 125 C, so the divider draws 2.5 uA at 3 V.
     - Minor
     - The divider is about 2 MOhm at typical and is counted at its corner value as pump load.
     - row output_over_supply at ff_hot (every corner at 1.08 V).
   * - S1
     - The drawn pump core is never checked. A swapped bootstrap connection or heavy wiring on node 2 would still pass, because rise time and oxide stress come from the schematic core.
     - Serious
     - Not built yet. When the core is drawn, it gets a configuration of kind analog with DRC and LVS, and the wake and stress benches load its extracted netlist and fail where it is missing.
     - listed in signoff/pending until the core is drawn.
   * - S2
     - A second enable about 1 us after disable finds VOUT near 0 V while the booster reservoir still holds about 2 VDD, so the first window pushes a gate down by the full k VBST against a low start. The stress of that wake-up can be larger than the first one's.
     - Serious
     - The stress bench disables at 1.5 us and enables again at 2.5 us, and resolves the first ten cycles after each enable at steps of at most 50 ps.
     - stress bench, row oxide_stress.
