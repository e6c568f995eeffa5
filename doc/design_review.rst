Design review
=============

The plan was read by reviewers who had no part in it and got only the requirements and the plan. They worked concrete cases through it and recomputed its budgets. The table keeps each fault that they could show, how the design answers it, and the run that covers it. R1 to R11 come from the first review, R12 to R18 from the review of the plan's second version, S1 and S2 from a second reading of the plan against the specification, and S3 from later power-up runs with a fast supply ramp, outside the project's benches. The change of the switch wells has a table of its own further down. Bench names are those of ``signoff/calboost.toml`` and ``signoff/calboost_pump_core.toml``.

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
     - A pnpMPA is placed beside each switch in the pump, and the wake bench reports the charge it takes. Since each well is tied to OUT through a resistor (see below), two pnp share the well as their base, one with the junctions on IN as emitter and one with those on OUT.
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
     - logic bench (``python/logic.py``), cases PG stuck low and PG at the last count and at the timeout, row sequencer_bench.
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
   * - R12
     - Once the core is drawn, every bench simulates its extracted netlist, so a slip planted in the core's schematic (C1 and C2 halved, say) moves no figure and can't be the fault that moves the model.
     - Serious
     - The model-moving fault goes in a block that stays schematic and sets R_EQ or the gain, such as a doubler flying capacitor or the P1 driver's last stage.
     - [[fault]] ``tests/faults/window_shifter_load_mistyped.patch`` in calboost.toml, in the clock generator: the window level shifter's cross-coupled loads typed 3 um wide for 0.3 um. At ss_cold no window opens and the cycle bench counts two enables without PG within 1 us, which fails the function row that the entry names, but under this slip ngspice stalls at ff_hot, which voids the row, so signoff does not count it and signoff/pending lists the miss. At tt the pump still runs, and the model bench's R_EQ rises from 10.45 to 11.54 kOhm. The model-moving fault that CI catches is ``tests/faults/p1_final_stage_length_mistyped.patch``, the P1 driver's final stage with its length typed 1.3u for 0.13u: R_EQ at tt rises from 10.45 to 10.80 kOhm, and row reg_supply_power at tt goes from 0.280 to 0.312 mW on a patched copy (failure note on the clock generator's planted faults). The booster keeps a fault of its own until it is drawn, ``tests/faults/doubler_flying_cap_on_wrong_clock.patch`` (FLYB on BCLK), caught by the same row at ss_cold and tt. Its earlier slip, one flying capacitor a tenth as wide, no longer fails a gating row since the capacitors grew to 3 pF (failure notes on the doubler fault and on the booster short of 2 VDD).
   * - R13
     - S1 and S2 started their windows well above OUT (0.83 and 0.79 V of drive at tt and 1.2 V against 1.40 V for S3), and a reset phase for S2 that went to 0 V would overstress its auxiliary device.
     - Serious
     - The pumping plates now have a gap, each rising only after the other has fallen, so S2's auxiliary device (gated by node 1) takes G2 down to node 2's low level. S1 and S2 have 4 um auxiliary devices. S3 keeps node 2, and its wake-up peak stays in the oxide budget. See the failure note on the gate reset.
     - wake bench figures drive_s1_v, drive_s2_v, drive_s3_v (1.43, 1.32, 1.53 V at tt and 1.2 V in the CI run on the extracted core), and row oxide_stress through both enables of the stress bench (at most 2.573 V).
   * - R14
     - The oxide row's worst case, slow transistors at -40 C and 1.32 V with the high MIM corner, where k is largest, was run nowhere.
     - Serious
     - The crossings run the stress bench there. With the reset repaired it gave 2.58 V on the extracted core (2.63 V on the schematic core), 0.42 V under the limit, so no own row was added.
     - ``make crossings``, recorded in doc/crossings.md.
   * - R15
     - The core holds PMOS in wells, n-taps, MIM units and a p+ ring, so LU.b has no N+ area to judge there and would pass with the ring missing.
     - Serious
     - layout/rule_check.py prints how many N+ areas and line pairs it judged (0 and 57 on the core), the README says that LU.b is vacuous on the core, and its tests draw geometry on both sides of every bound.
     - rows latchup_tie_distance and wide_metal_spacing of calboost_pump_core.toml, and tests/test_rule_check.py.
   * - R16
     - The pnpMPA well parasitics were placed in the pump and again in the benches, which would double the substrate loss.
     - Minor
     - Only calboost_pump holds them. Their emitter areas are the junctions on each side of a switch as extracted from the drawn core (7.2 um2 on IN, 6.04 to 6.38 um2 on OUT), and the drawn well is shared between the two by emitter area.
     - wake bench figure substrate_pc.
   * - R17
     - A layout fault could reuse the clean GDS, and the new drive figures probe nets inside the core.
     - Minor
     - The layout fault's entry rebuilds the layout with ``make layout``, and G1, G2 and G3 are labelled in the core's top cell.
     - the merged_switch_wells fault of calboost_pump_core.toml, caught by lvs.
   * - R18
     - The stress and selftest command benches took their netlists from cell lists that named the schematic switch.
     - Minor
     - Both list calboost_pump_core, and the stress script stops when its netlist defines no calboost_pump_core.
     - row oxide_stress, and tests/test_stress.py.
   * - S1
     - The drawn pump core was never checked. A swapped bootstrap connection or heavy wiring on node 2 would still pass, because rise time and oxide stress came from the schematic core.
     - Serious
     - The core is drawn and has a configuration of kind analog with DRC, LVS, extraction and the rise-time row. In calboost.toml the core has its layout key, so every whole-circuit bench, stress and selftest included, simulates the extracted core.
     - calboost_pump_core.toml (drc, lvs, pex, rise_time) and every row of calboost.toml.
   * - S2
     - A second enable about 1 us after disable finds VOUT near 0 V while the booster reservoir still holds about 2 VDD, so the first window pushes a gate down by the full k VBST against a low start.
     - Serious
     - The stress bench disables at 1.5 us and enables again at 2.5 us, and resolves the first ten cycles after each enable at steps of at most 50 ps. Since the booster precharge was added, the reservoir returns to VDD at every disable, so the case can no longer arise, and the bench keeps it.
     - stress bench, row oxide_stress.
   * - S3
     - PG pulses high at VOUT near 0 V if EN is high while VDD ramps in tens of nanoseconds.
     - Serious
     - None. The datasheet asks for EN low until VDD settles.
     - No run. The startup bench ramps in 1 us.

Review of the regulated mode
----------------------------

The regulated mode (the REG pin, clock-amplitude modulation through VDRV, calboost_regulator) got the same review before it was built, together with the plan to draw the remaining analog blocks. R19 to R30 are its findings. R21 concerns the drawing of the other blocks, which comes later. Its faults have moved to the clock generator ahead of it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R19
     - At ff_hot and 1.32 V the pump's last full-amplitude step where VOUT passes VREG is about 0.19 V, so a regulator that acts only once VOUT has passed VREG lets it land near 3.05 V.
     - Serious
     - The loop takes over before VOUT reaches VREG, at the earlier of PG and an approach comparator that trips about 70 mV below VREF at VFB. At that moment the integrator is preset, so VDRV drops at once to 9/8 VREF (the ceiling), the buffer's pull-down and the drivers' own load take VDRV down within a period, and a zero in the compensation gives the proportional band on the rest of the approach. Taking over at PG alone left 3.03 V, because the detector's delay let two full steps through (failure note on the regulated overshoot).
     - row reg_overshoot at 1.32 V at every corner, and reg_overshoot_wake, the same peak on the deck stopped at 1.6 us before its load step, on which the compensation fault is judged.
   * - R20
     - A PMOS pass device alone leaves VDRV a high-impedance node whose pole falls near 0.45 MHz, within a factor of three of the crossover.
     - Serious
     - VDRV is driven both ways by a current-mirror buffer in unity gain (mirrors of 24 up and 4 down), whose own loop sets VDRV's pole at several megahertz whatever the drivers draw, with a 10 pF reservoir. The outer loop's crossover is near 300 kHz at every corner at 1.32 V (291 to 320 kHz), with a phase margin of 85 to 92 degrees.
     - row reg_ringing at 1.32 V at every corner, and the loop-gain record (``make loop-gain``, doc/loop_gain.md).
   * - R21
     - Once the booster and detector are drawn, every bench simulates their extracted netlists, so the two circuit faults planted in their schematics would move no figure, and a regulator fault would go silent the same way.
     - Serious
     - Three circuit faults sit in the clock generator, which stays a schematic: the P1 driver's final stage with its length typed 1.3u for 0.13u, which moves the model's R_EQ and draws more supply power, the window level shifter's loads typed 3 um wide for 0.3 um, which moves R_EQ too, and the P2 driver's last pull-up left on VDD instead of VDRV. The booster's, detector's and regulator's faults stay in their schematics until those blocks are drawn. No pumping driver's final stage with fingers missing fails any row, since the plates still settle within each half period (0.52 us at ss_cold with the P1 stage 8 and 16 times weaker).
     - [[fault]] entries in calboost.toml: ``p1_final_stage_length_mistyped`` by row reg_supply_power at tt (0.312 mW against 0.280 mW on patched and clean copies), ``p2_pullup_on_vdd`` by row reg_overshoot_wake (3.157, 3.037 and 3.172 V at tt, ss_cold and ff_hot on patched copies), and ``window_shifter_load_mistyped``, aimed at row function (2 errors at ss_cold) but not caught because ngspice stalls under it at ff_hot in the cycle and regulate benches and at tt in the wake bench, listed in signoff/pending.
   * - R22
     - Regulated benches of 8 us at every corner and supply, a regulated stress run, a whole-circuit mismatch run and a regulated model fit would double or triple CI's time.
     - Serious
     - One regulate deck of 4 us, run at 1.08 and 1.32 V at every corner and at tt and 1.2 V for power, one regulated stress run a corner, the trip level's mismatch on a block bench (regtrip), and the regulated model and whole-circuit mismatch as make targets outside CI.
     - CI's time, reported in the README: 105 minutes on 8 cores in the last run on a clean clone and 57 minutes in the run before it, the regulate bench the largest share.
   * - R23
     - The drivers' current was taken as 2 C VCK f, which holds only in the first wake cycles, and would have sized the reservoir and power eightfold too large.
     - Minor
     - The reservoir is sized for about 1 pC a settled plate edge. The bypass carries the wake-up edges.
     - the regulate bench's idrv_ua (45 to 58 uA over the regulate runs at 1.08 and 1.32 V and every corner) and row reg_supply_power.
   * - R24
     - An enable in regulated mode would start with the regulator's bias and pass device off, and the first transfers would stall on VDRV.
     - Minor
     - The bypass ties VDRV to VDD from the enable until the loop takes over, and the bias runs from REG_ON, so it has settled by then.
     - row reg_rise at 1.08 V.
   * - R25
     - When REG rises with VOUT near 3.7 V, VOUT falls with the pump's time constant in about 1 us, not 4 us.
     - Minor
     - The stress deck with REG high holds each REG level for 1 us while enabled. The approach comparator sees VFB above its trip at once, so the loop takes over with the preset ceiling.
     - row reg_oxide_stress (regstress bench).
   * - R26
     - With the plates swinging VCK, the auxiliary devices that reset S2's and S3's gates get less drive, near a thick-oxide threshold at ss_cold and 1.32 V.
     - Minor
     - The regulate bench prints the least source-gate drive of each switch.
     - drive_s1_v, drive_s2_v and drive_s3_v of the regulate runs, at ss_cold and 1.32 V among them.
   * - R27
     - REG_ON made from the enable itself would lift a high plate by about 0.47 V through the bypass as the discharge starts.
     - Minor
     - REG_ON = REG and RUN, from the clock generator's latched enable, so the regulator stops with the last pumping phase.
     - row reg_oxide_stress through the disable.
   * - R28
     - The level budget did not add up, and a pair like the detector's would take 1.5% of the 3%.
     - Minor
     - The error amplifier's pair is 4 by 4 um at 0.5 uA a side, with a 4 by 4 um mirror, for about 2 mV of offset sigma at VFB. Its gate on VFB is a pole of the loop and a load on the divider (failure note on the detector tap).
     - row reg_trip_level, 30 samples at every corner (regtrip bench).
   * - R29
     - At 1.08 V and ss_cold the 12 uA load needs VCK near dropout, so ringing there shows nothing of the loop.
     - Minor
     - reg_ringing is judged at 1.32 V only.
     - row reg_ringing.
   * - R30
     - A compensation fault that makes the loop oscillate can leave reg_ringing with no value, which the fault check does not count, and the drawn regulator's own row could not close a loop.
     - Minor
     - The compensation fault (``tests/faults/regulator_comp_cap_mistyped.patch``) is aimed at reg_overshoot_wake, the peak of the regulated wake on the regulate deck stopped at 1.6 us, which gives its value in less than half the deck's time. The regulate bench prints every figure it can and names a missing one, so an oscillating loop still gives a peak and a level. The regulator's own row will be the trip level on the regtrip block bench.
     - the fault's entry in calboost.toml.

Repairs after the first whole circuit
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Repair
     - What was done
     - Run that shows it
   * - Gate reset
     - Phase gap in the clock generator and 4 um auxiliary devices on S1 and S2 (failure note on the gate reset).
     - wake drive figures at tt and 1.2 V: before 0.83, 0.79, 1.40 V (schematic core, the wake deck run directly in ngspice), after 1.43, 1.32, 1.53 V (CI run, extracted core).
   * - Rise time at ss_cold
     - The gate reset and an idle precharge of the booster (failure note on the booster start).
     - row rise_time at ss_cold and 1.08 V: 0.702 us before, 0.470 us on the extracted core, inside the 0.5 us stretch row.
   * - Substrate loss
     - The loss was spent in the first five cycles, where the charge-sharing drop across S1 and S2 forward-biased their source junctions into wells held at OUT (failure note on the substrate loss). Each well is now tied to OUT through a 2.3 kOhm poly resistor in the switch cell. Switching the wells to the higher terminal, as the plan proposed, was tried first and dropped, because it cost the ss_cold rise time (table below).
     - wake figure substrate_pc on the extracted core: 11.2% at ff_hot and 1.08 V, 7.6% at tt and 1.2 V and 2.9% at ss_cold before, 3.5% at ff_hot and 1.08 V, 2.9% at tt and 1.2 V and 1.7% at ss_cold after, and the rise time at ss_cold is 0.486 us.

Review of the switch wells
--------------------------

The plan's answer to a substrate loss over 10% was to switch each well to the higher of IN and OUT. That change, and the resistor tie that replaced it, were worked through the same way. W1 to W3 were found by running the benches on the changed circuit, and W4 and W5 by working the resistor tie through and then reading the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - W1
     - With the wells switched to the higher terminal, the rise time at ss_cold and 1.08 V grows from 0.470 to 0.676 us, past the 0.5 us stretch row, because the forward body bias that a well on OUT gives in the early transfers is gone.
     - Serious
     - The wells are tied to OUT through a resistor instead, which keeps that bias between edges and lets a forward-biased junction charge only the well.
     - row rise_time_stretch at ss_cold, and the schematic runs in the failure note on the substrate loss.
   * - W2
     - With switched wells node 2 no longer drains into VOUT after disable, and a second enable puts 3.86 V across S3's auxiliary device (schematic core, tt, 1.32 V).
     - Serious
     - Through the resistor, node 2 drains into VOUT again as it did with the well on OUT, so no stack of its own is needed.
     - stress bench, row oxide_stress, through both enables.
   * - W3
     - A discharge stack on node 1, tried with the switched wells, drags G1 down through S1's auxiliary device, which is on while the pump is idle, so S1 fed the stack from VDD (138 uA at ff_hot and 1.32 V).
     - Serious
     - Node 1 has no discharge of its own and rests near VDD, as before.
     - cycle deck with the supply current saved, run directly in ngspice at ff_hot. No row judges it.
   * - W4
     - At a pumping edge OUT rises faster than the well can follow through the resistor, so the junction on OUT conducts for a moment.
     - Minor
     - It charges only the well. The wrapper's second pnp per switch takes that junction as its emitter, so the loss is counted.
     - wake bench figure substrate_pc at every corner.
   * - W5
     - The well lags OUT on a falling edge too, which biases the body of the pass device in reverse just as its window opens.
     - Minor
     - With about 2.3 kOhm against a well of under 0.1 pF the lag is a fraction of a nanosecond, shorter than the phase gap. The least switch drives show it.
     - wake bench drive figures.

Feedback loops and start-up
---------------------------

With REG low calboost closes no analog loop. With REG high the regulator's error amplifier closes one through VDRV's buffer, the drivers and the pump's output pole, with about one clock period of sampled delay. Its loop-gain run (``make loop-gain``, doc/loop_gain.md, the regulator and divider as schematics, the pump as the model's fitted R_EQ, C_EQ and gain behind a 60 ns delay, at 1.32 V) gives phase margins of 90.4, 91.8 and 84.9 degrees at tt, ss_cold and ff_hot, with crossovers of 312, 291 and 320 kHz, and row reg_ringing is judged on a load step at every corner, on a recovery that has not finished when the deck ends. VDRV's buffer closes a unity-gain loop of its own, whose pole sits at several megahertz (R20). The regulator's bias comes from a resistor switched by REG_ON, so it needs no start-up circuit. The comparator of the detector runs open loop, with a small positive feedback for hysteresis, and its bias comes from a resistor, so it needs no start-up circuit either. The detector bench shows its threshold, hysteresis and delay at every corner, and the cycle bench shows that PG crosses once per enable.

Two blocks close a loop of their own. The clock generator's non-overlap loop turns each pumping phase only once the closing window's boosted phase is back high. The wake bench prints its guards (guard_open_ns, guard_close_ns, window_ns), and the mismatch run (``make mismatch``, doc/mismatch.md) holds them against mismatch. The doubler in the booster is self-starting, from its idle precharge or, at power-up, from zero. The startup bench ramps the supply in 1 us with enable high and every node at zero, and prints vbst_ready_us (VBST past 1.5 VDD) beside pgood_us.
