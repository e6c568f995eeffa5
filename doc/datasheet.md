# calboost datasheet

calboost is a gate-drive charge pump for a high-side NMOS load switch on a 1.2 V rail, on IHP SG13G2. From enable it lifts the switch's gate to a 2.5 V power-good level within 1 us, so a power-management unit can duty-cycle the rail. A two-stage Dickson pump with bootstrapped PMOS switches and a clock booster reaches about 3 VDD with no load, a divider and comparator flag power-good, and a cascoded NMOS discharges the gate when the pump is disabled. A SystemVerilog sequencer can take the pump over through the TEST pin and count the clock cycles from enable to power-good.

The pump core (C1, C2 and the three switch cells) is drawn, and every figure of the whole circuit below is simulated with the netlist extracted from its layout. The clock generator, booster, detector, discharge switch and regulator are schematics with estimated wire loads. The results below are with REG low, as in normal mode. The regulated mode has its own section.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |
| CLK | input | 25 MHz clock, VDD levels |
| VREF | input | 0.8 V reference for the detector, drawn through its 10 kOhm source with no DC load |
| EN | input | pump enable in normal mode. High starts the pump and the detector. Low stops the pump and discharges VOUT |
| TEST | input | high hands the enable and the discharge to SEQ_ENABLE and SEQ_DISCHARGE |
| SEQ_ENABLE | input | pump enable from the sequencer, used while TEST is high |
| SEQ_DISCHARGE | input | discharge request from the sequencer, used while TEST is high |
| REG | input | high selects the regulated mode: VOUT held at VREF x 25/7 = 2.857 V by lowering the pumping phases' amplitude. Low: the pump settles near 2.85 VDD, as in normal mode. May change at any time, EN high included |
| VOUT | output | gate of the load switch |
| PG | output | power-good, high once VOUT has passed about 2.5 V, VDD levels. Low while the pump is disabled. EN must stay low until VDD has settled (Known limits) |

The sequencer (`rtl/calboost_sequencer.sv`) sits in the digital domain beside the macro.

| Port | Direction | Function |
|---|---|---|
| clk | input | the same 25 MHz clock as CLK |
| rst_n | input | asynchronous reset, low active |
| test | input | self-test mode, also drives the macro's TEST |
| en | input | a rising edge while test is high starts one self-test |
| pg | input | the macro's PG, synchronised by two flip-flops |
| window_low, window_high | input, 8 bits each | pass window of the count, inclusive |
| seq_enable, seq_discharge | output | to the macro's SEQ_ENABLE and SEQ_DISCHARGE |
| shift_out, shift_valid | output | result word, MSB first, one bit a clock while shift_valid is high |
| done | output | high from the end of the word until the next start or until test falls |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 125 C |
| Clock | 25 MHz, 1 ns edges, driven through 200 Ohm in the benches |
| Reference | 0.8 V through 10 kOhm |
| Load on VOUT | 10 pF gate with 2 uA of leakage that falls to zero at 0 V |
| Load on PG | one minimum inverter and 20 fF of wire (detector bench) |

## Results

The whole-circuit figures come from the CI run of `signoff run signoff/calboost.toml`, with the pump core extracted by Magic (capacitance only). The model's figures come from the model bench of the same run, and the logic figures from its logic and flow benches. At tt the wake bench runs at 1.2 V and 27 C for power and energy, and the rise time and output rows run at 1.08 V at every corner.

| Row (specification) | Limit | tt | ss_cold | ff_hot | View | Run |
|---|---|---|---|---|---|---|
| Rise time, enable to power-good, VDD 1.08 V | at most 1.0 us | 0.318 us | 0.390 us | 0.281 us | extracted core | wake |
| Output minus supply at 2 uA, VDD 1.08 V | at least 1.6 V | 1.964 V | 1.956 V | 1.958 V | extracted core | wake |
| Supply power, 1.2 V, 27 C | at most 0.3 mW | 0.183 mW | | | extracted core | wake |
| Largest oxide voltage, 1.32 V | at most 3.0 V | 2.686 V | 2.685 V | 2.678 V | extracted core | stress, two enables |
| Power-good threshold, mean minus and plus 3 sigma | 2.4 to 2.6 V | 2.474 to 2.538 V | 2.475 to 2.539 V | 2.472 to 2.538 V | schematic | detector, 30 mismatch samples a corner |
| Self-test count error | at most 1 cycle | 0 (count 6) | 0 (count 9) | 0 (count 4) | extracted core | selftest |
| Whole-circuit errors | 0 | 0 | 0 | 0 | extracted core | cycle |
| Supply settled to power-good, VDD ramped from 0 in 1 us with EN high | at most 1.0 us | 0.028 us | 0.271 us | 0 us | extracted core | startup |
| Model rise time against the transistors | at most 10% | 5.6% | 3.7% | 2.7% | model and extracted core | model |
| Sequencer bench failures | 0 | 0 of 377 checks | | | RTL in Icarus | logic |
| Outputs unknown after reset | 0 | 0 | | | RTL in Icarus | logic |
| Routed sequencer, violations | 0 | 0 | | | stock flow | flow |
| Worst slack, slow Liberty, 5% derate | at least 0 ns | 0.389 ns | | | stock flow | flow |
| Worst slack, fast Liberty, 5% derate | at least 0 ns | 0.135 ns | | | stock flow | flow |
| Rise time (stretch) | at most 0.5 us | 0.318 us | 0.390 us | 0.281 us | extracted core | wake |
| Wake energy, 1.2 V, 27 C (stretch) | at most 0.4 nJ | 0.186 nJ | | | extracted core | wake |
| Idle supply current, EN low, clock running (no bound) | | 1.53 uA | 0.67 uA | 16.2 uA | extracted core | idle |
| Idle supply current, EN low, clock stopped (no bound) | | 0.32 uA | 0.030 uA | 15.9 uA | extracted core | idle |

The idle bench holds EN low at each corner's own supply, runs the clock for 2 us and then stops it low for 2 us, and averages the supply current over the last microsecond of each stretch. It takes the current from a transient, since a failed operating point would leave the latches metastable. At ff_hot nearly all of the 16 uA is leakage at 125 C, because stopping the clock removes only 0.34 uA of it.

The pump core measures 148.9 by 126.0 um (18,769 um2). The kit's DRC finds no error on it and LVS matches it uniquely with the schematic (`signoff run signoff/calboost_pump_core.toml`).

## Regulated mode

With REG high, the pump holds VOUT at VREG = VREF x 25/7 = 2.857 V. The regulator compares the detector's divider node 7 of its 25 units above VSS with VREF and sets VDRV, the supply of the plate drivers' last stage, so the plates swing from 0 to VDRV instead of 0 to VDD (*High-Performance Integrated Charge Pumps*, section 2.7.2). A wake starts at full amplitude, as in normal mode, and the loop takes over about 0.25 V below VREG or at PG, whichever comes first. REG may change at any time.

The figures come from the same CI run as the results above (regulate, regstress and regtrip benches), with the pump core extracted and the regulator as a schematic, except where another run is named. Minimum and maximum are over tt, ss_cold and ff_hot at the supplies named, and typical is tt.

| Parameter | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Output level | 2 uA, 1.08 and 1.32 V | 2.794 | 2.818, 2.859 | 2.867 | V | regulate |
| Trip level, mean -3 sigma to mean +3 sigma | divider and regulator alone, 30 mismatch samples | 2.812 | 2.827 to 2.881 | 2.903 | V | regtrip |
| Enable to power-good | 1.08 V | 0.303 | 0.329 | 0.396 | us | regulate |
| Highest VOUT, enable to load step | 1.32 V | 2.881 | 2.884 | 2.910 | V | regulate |
| Load-step dip, 2 to 12 uA | 1.08 and 1.32 V | 2.22 | 3.27, 2.22 | 3.42 | % | regulate |
| Highest period average after the dip, above the mean of the deck's last ten periods, of the recovery | 1.32 V, deck ending 1.6 us after the step | 5.7 | 7.2 | 7.4 | % | regulate |
| Level after the step, 12 uA | 1.08 V | 2.720 | 2.763 | 2.777 | V | regulate |
| Loop phase margin | 1.32 V, behavioural pump | 84.9 | 90.4 | 91.8 | degrees | `make loop-gain` |
| Loop crossover | 1.32 V, behavioural pump | 291 | 312 | 320 | kHz | `make loop-gain` |
| VDRV, settled | 1.08 and 1.32 V | 0.828 | 0.944, 0.828 | 0.946 | V | regulate |
| Supply power | 1.2 V, 27 C, 2 uA | | 0.280 | | mW | regulate |
| Supply power, unjudged | 1.32 V, 2 uA | 0.304 | 0.333 | 0.453 | mW | regulate |
| Largest oxide voltage | 1.32 V, wake, REG low and high again, disable | 2.676 | 2.690 | 2.699 | V | regstress |
| Line regulation | tt, 2 uA, 1.08 to 1.32 V | | 0.17 | | V/V | `make regulation` |
| Load regulation | tt, 1.2 V, 2 to 12 uA | | 1.3 | | mV/uA | `make regulation` |

VOUT recovers from the load step without overshoot, over microseconds, and the recovery has not finished when the deck ends 1.6 us after the step (the regulated load step under Main curves). The figure above, taken against the mean of the deck's last ten periods, therefore measures that unfinished recovery, not an overshoot.

At tt the level is 2.818, 2.832 and 2.859 V at 1.08, 1.2 and 1.32 V, and at 1.2 V it is 2.832, 2.828 and 2.818 V at 2, 5 and 12 uA (doc/regulation.md). The error amplifier's finite gain of about 30 accounts for 15 mV of the 41 mV between 1.08 and 1.32 V: VDRV must fall by 0.12 V, which takes about 4 mV more error at VFB. We expect the rest to come from the amplifier's simple mirror load, whose systematic offset moves with VDD. No run has separated the two.

### Limits of the mode

At 1.08 V the regulator works near its dropout, because the plates need about 0.95 V of a 1.08 V supply. With 12 uA the output leaves the level band: after the 2 to 12 uA step it settles at 2.720 to 2.777 V at 1.08 V over the three corners, while PG stays high throughout (row reg_load_step_pg, every corner). At ss and 125 C (the crossing run, doc/crossings.md) it settled at 2.684 V. A load above 2 uA at the low supply should therefore be expected to pull VOUT below the band, toward the unregulated level less I R_EQ.

When REG rises with the pump settled at its unregulated level (3.7 V at 1.32 V), the loop takes over at once, because VOUT is already past the approach trip, and VDRV falls until VOUT comes down to VREG with the pump's time constant. When REG falls, the bypass restores full amplitude and VOUT rises to its unregulated level. The regstress bench runs both edges while enabled at 1.32 V and judges the oxide voltages through them. No row judges PG through a REG change yet.

## Main curves

The wake, the model's curves and the regulated load step come from the last CI run, on a clean clone of 443b6b4 (`signoff run signoff/calboost.toml`), drawn by `make records-from-run` with that run's folder.

![VOUT and PG waking at the three corners](wake_corners.png)

VOUT and PG from enable at tt, ss_cold and ff_hot, all at 1.08 V and 2 uA, transistors with the extracted core (wake bench).

![Model output against supply, REG low and high](model_supply_regulated.png)

Settled VOUT of the model against VDD at each corner's fitted parameters, with REG low and with REG high (doc/model_records.md).

![Regulated load step at tt](regulated_load_step_tt.png)

VOUT, its average over each clock period, and VDRV through the regulate bench's 2 to 12 uA load step with REG high, at tt, 1.2 V and 27 C, transistors with the extracted core (regulate bench).

![Model output against supply](model_supply.png)

Settled VOUT of the model against VDD at each corner's fitted parameters, REG low (doc/model_records.md).

![Model load step](model_load_step.png)

The model's VOUT through a load step from 0 to 20 uA and back with REG low, at each corner's own supply. PG stays high through the step at every corner.

![Pump core layout](pump_core_layout.png)

The drawn pump core (`make layout-plot`). C1 and C2 are sixteen 1 pF units in a 4 by 4 checkerboard with dummy strips, the three switch cells sit in their own n-wells at the bottom right, each well tied to the switch's output through a small poly resistor, and a p+ ring on VSS surrounds the core.

## The model

`rtl/calboost_pump_model.sv` models the pump, the detector, the discharge switch and the regulator with real numbers, in the equivalent circuit of a Dickson pump with a capacitive load (*High-Performance Integrated Charge Pumps*, section 1.2). An ideal source VS drives VOUT through R_EQ, VOUT carries C_EQ and the load, and the divider, the load current and, while discharging, the discharge path draw from it. With the plates swinging VCK,

VS = VDD + (GAIN - 1) VCK

and VCK is VDD in normal mode, so VS = GAIN x VDD. VOUT then rises as

VOUT(t) = V_inf (1 - exp(-(t - T_START) / tau)), with tau = (C_EQ + C_LOAD) (R_EQ || R_DIVIDER)

and PG follows VOUT through a comparator with thresholds PG_RISE and PG_FALL and a delay T_PG. The model steps VOUT by the exact exponential of the linear circuit every nanosecond, so Icarus runs it without continuous-time support.

The model bench (`python/model.py`) fits the parameters at each corner from three transistor runs, then runs the model through the wake bench's scenario and the transistors' own wake, and prints the difference in rise time.

1. The detector bench's slow ramp gives PG_RISE, PG_FALL and the divider's resistance.
2. A pump run (`bench/model_pump.sp`, the whole circuit with the extracted core) enables the pump, steps the load by 10 uA at 1.8 us and disables it at 2.8 us. The settled level V_inf, tau and the time origin come from a least-squares fit of the exponential to the rise from 10% of its level on (`python/model_fit.py`). The output resistance is the drop across the load step, with the level after the step fitted with the same tau. R_EQ is that resistance with the divider taken out, C_EQ is tau over it less C_LOAD, and GAIN follows from V_inf, R_EQ and the load. R_DISCHARGE comes from the time to fall to 1/e after the disable.
3. The detector runs again (`bench/model_detector.sp`), enabled at the wake's moment and driven by the fitted edge, and its delay from the threshold crossing to PG is T_PG. On a real wake edge the comparator sees little overdrive, so this delay is several times the one on a 200 mV step (failure note on the model's detector delay).

The parameters below come from the model bench of the last CI run, on a clean clone of 443b6b4.

| Parameter | tt, 1.2 V | ss_cold, 1.08 V | ff_hot, 1.32 V |
|---|---|---|---|
| GAIN | 2.851 | 2.849 | 2.847 |
| R_EQ | 10.40 kOhm | 11.94 kOhm | 9.58 kOhm |
| C_EQ | 5.54 pF | 4.84 pF | 6.18 pF |
| T_START | -12.0 ns | 12.7 ns | -23.1 ns |
| PG_RISE, PG_FALL | 2.504, 2.445 V | 2.505, 2.468 V | 2.504, 2.406 V |
| T_PG | 42.2 ns | 85.4 ns | 26.7 ns |
| R_DIVIDER | 2.07 MOhm | 3.01 MOhm | 1.24 MOhm |
| R_DISCHARGE | 12.3 kOhm | 19.1 kOhm | 10.5 kOhm |
| Model rise time | 0.247 us | 0.405 us | 0.176 us |
| Transistor rise time | 0.234 us | 0.390 us | 0.181 us |
| Error | 5.6% | 3.7% | 2.7% |

For comparison, N / (C f) with N = 2, C = 8 pF and f = 25 MHz gives 10 kOhm, and the book's C_TOT / 3 gives 5.3 pF. A negative T_START means that the output starts faster than the exponential, because the pump nodes are precharged near VDD while idle and share their charge with VOUT at the enable. The model applies it as a head start.

### Regulated mode in the model

With REG high, the loop takes over at the earlier of PG and the approach trip, DIVIDER x VOUT > VREF - APPROACH, and keeps it until REG or the enable falls. Until then VCK is VDD, as the bypass holds it in the circuit. Once in charge, VCK is VDRV, set by the error amplifier's transfer function into its integrating network and the buffer's offset:

ctrl - VREF = EA_GM (VREF - DIVIDER x VOUT) x R_O || (R_Z + 1 / (s C_C)), with R_O = EA_GAIN / EA_GM

VDRV = ctrl - VDRV_OFFSET, held between 0 and VDD

The model keeps C_C's voltage as its state and steps it exactly over each nanosecond, as it does VOUT. It leaves out the buffer's pole, which lies above 5 MHz, and the pump's sampling, since the loop crosses near 300 kHz. The regulator's parameters are design values rather than fits. EA_GAIN is the loaded gain that the regtrip bench measured, EA_GM puts the model's crossover where the loop-gain record found it at 1.32 V, and VDRV_OFFSET is ctrl less VDRV at that record's operating points (doc/model_records.md, section Regulated mode).

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| EA_GM | 10.7 uS | 10.1 uS | 11.0 uS |
| EA_GAIN | 29 dB | 31 dB | 27.6 dB |
| VDRV_OFFSET | 56 mV | 59 mV | 45 mV |
| C_C, R_Z | 3 pF, 100 kOhm | 3 pF, 100 kOhm | 3 pF, 100 kOhm |
| APPROACH | 70 mV at VFB | 70 mV at VFB | 70 mV at VFB |

`make records-from-run` (or `make model-regulated`, which simulates afresh) runs the model through the regulate bench's scenario and compares it with the transistors' regulate runs at 1.08 and 1.32 V (doc/model_regulated.md). From the same CI run:

| Corner | VDD | Model VOUT | Transistor VOUT | Model dip | Transistor dip |
|---|---|---|---|---|---|
| tt | 1.08 V | 2.804 V | 2.818 V | 1.53% | 3.27% |
| tt | 1.32 V | 2.837 V | 2.859 V | 1.82% | 2.22% |
| ss_cold | 1.08 V | 2.803 V | 2.794 V | 1.71% | 3.42% |
| ss_cold | 1.32 V | 2.837 V | 2.854 V | 2.08% | 2.52% |
| ff_hot | 1.08 V | 2.804 V | 2.823 V | 1.43% | 3.06% |
| ff_hot | 1.32 V | 2.837 V | 2.867 V | 1.68% | 2.22% |

The level agrees within 31 mV, about 1%, and the model stays below the transistors at every point but ss_cold at 1.08 V. The model's level moves 33 mV from 1.08 to 1.32 V against 41 mV in the transistors. The model leaves out the amplifier's mirror offset, which we expect accounts for most of the rest (section Regulated mode above). At 1.32 V the model's dip is within 0.6 points. At 1.08 V it is about half the transistors'. We put this down to the dropout there: VDRV settles at 0.94 V of a 1.08 V supply, and the model's VDRV may rise all the way to VDD after the step, while the regulator's buffer runs out of headroom first. No run has separated that from other causes. Use the model for the level and the slow dynamics, and the transistors for load steps at the low supply.

The model's long records are in doc/model_records.md, with REG low and high: supply sweeps from 1.08 to 1.32 V, a load step from 0 to 20 uA and back over 110 us (REG low), steps from 2 to 12 uA and back, each held 50 us (REG high), and a rail enabled and disabled every few microseconds for 1 ms. With REG high the model holds 2.817 to 2.843 V over the whole supply range at every corner, dips 1.8 to 2.3% on the 12 uA step at each corner's own supply and returns to its level, and none of the 200 regulated cycles misses at any corner.

## Self-test

With TEST high, a rising edge on the sequencer's en starts one test. The request passes two synchronising flip-flops and an edge detector, so it is taken at the third CLK edge. SEQ_DISCHARGE is high while the sequencer is idle, so VOUT is held discharged, and it stays high for 32 clocks after the request is taken. Both outputs are then low for one clock, so that the discharge stack is off before the pump starts, and SEQ_ENABLE rises 36 clocks after the request. The sequencer counts the CLK rising edges after the enable edge up to the PG crossing, less its two synchroniser stages, so the count equals the one read from the waveform. Three edges after the crossing it starts to shift out {pass, count[7:0]}, MSB first, one bit a clock with shift_valid high. After the ninth bit it lowers SEQ_ENABLE, raises done, and from the next clock holds VOUT discharged again.

| Event | CLK rising edge, counted from the first edge after the request (1) |
|---|---|
| request taken, discharge clocks start | 3 |
| SEQ_DISCHARGE low | 35 |
| SEQ_ENABLE high | 36 |
| first bit of the word, shift_valid high | 36 + count + 3 |
| SEQ_ENABLE low, done high | first bit + 9 |
| SEQ_DISCHARGE high | first bit + 10 |

pass is 1 when the count lies within window_low to window_high inclusive. A count of 255 is a timeout, about 10.2 us at 25 MHz, and shifts out pass 0 with done still raised. A second request while a test runs is ignored, and TEST low returns the sequencer to idle at once. In the transistor runs of the last CI run the counts were 6 at tt, 9 at ss_cold and 4 at ff_hot, so a window of 3 to 25 passes a healthy pump with margin at every corner.

## Known limits

The last of these stays open in `signoff/pending` as a 'tool:' item.

- PG can pulse high falsely at power-up. If EN is high while VDD ramps in tens of nanoseconds, much faster than the startup bench's 1 us, PG pulses high briefly while VOUT is still at 0 V. The detector's bias has not settled yet, so the comparator's second stage is not pulled down, and its output, and PG with it, follows VDD up. This case fails, since a PMU that samples PG during the pulse reads a false power-good. EN must therefore be held low until VDD has settled. With EN low the detector's output gate holds PG low. No bench of the project ramps the supply this fast with EN high.
- VBST at ss_cold and 1.08 V settles at 2.000 V, 92.6% of 2 VDD, since the doubler's flying capacitors grew to 3 pF and its NMOS to 24 um (it was 1.761 V, 82%). The rise time there is 0.390 us, and 0.388 to 0.394 us over ten mismatch samples (failure note on the booster short of 2 VDD, `signoff sim` wake runs with the extracted core).
- The kit's KLayout deck passes two rules that it should flag (wide Metal5 spacing and LU.b), so `layout/rule_check.py` stands in for both on the core.

A weakened doubler still stops the pump rather than slowing it. A thick-oxide NMOS clamp from VDD keeps VBST above VDD less its threshold while the pump runs, but at ss_cold that threshold is 0.72 to 0.90 V with the body effect, so it is a floor near 0.3 V rather than a hold at VDD. With both flying capacitors at 13.6 um square (9% of their area) VBST sat at 0.94 V at ss_cold and 1.08 V, the windows never opened fully and PG did not rise in 3 us (same note). The booster's planted fault is its second flying capacitor on the wrong clock, which the cycle bench catches at ss_cold and tt.
