# Model: detector delay taken from a step

The first version of the model bench took the detector's delay from the detector bench's 2.4 to 2.6 V step, 20.9 ns at tt. The model then put PG 0.233 us after enable at tt and 1.2 V, against 0.301 us for the transistors, an error of 22.6% (`signoff sim signoff/calboost.toml model --corner tt`). The pump part of the model was right: in the fitted pump run VOUT crossed 2.505 V 216 ns after enable, and in the transistors' wake run at the same moment to within 0.1 ns. The transistors' PG then came 86 ns later.

The comparator sees only a small overdrive while VOUT crosses the threshold at about 5 mV/ns, and it has been enabled for only 0.2 us, so its delay is about four times the step's. Run by hand with the detector alone, a 4.4 mV/ns ramp gave 82 ns when it crossed 0.1 us after the enable and 69 ns once the detector had been on for 1 us.

The model bench now runs the detector a second time (`bench/model_detector.sp`), enabled at the wake's moment and driven by the exponential edge fitted from the pump run, and takes T_PG from that edge. On the same runs the model's rise time became 0.300 us, 0.35% from the transistors' 0.301 us. Note that the detector's delay on a real wake edge, 86 ns at tt, is over the plan's 50 ns allocation, and the rise time still meets its row because the pump is faster than its 0.6 us allocation.
