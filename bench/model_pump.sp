* calboost pump fit: wake, a load step and the discharge, for the real-number model
.include ../netlist/calboost.spice

* supply, clock and reference, each through a real source impedance
VVDD VDD 0 PWL(0 0 10n {vdd})
VCLK CLK_SOURCE 0 PULSE(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
RCLK CLK_SOURCE CLK 200
VREF VREF_SOURCE 0 {vref}
RREF VREF_SOURCE VREF 10k

* enable from 110 ns to 2.8 us
VEN EN_SOURCE 0 PWL(0 0 110n 0 111n {vdd} 2.8u {vdd} 2.801u 0)
REN EN_SOURCE EN 1k
RTEST TEST 0 10k
RSEQ_ENABLE SEQ_ENABLE 0 10k
RSEQ_DISCHARGE SEQ_DISCHARGE 0 10k
RREG REG 0 10k

XDUT VDD 0 CLK VREF EN TEST SEQ_ENABLE SEQ_DISCHARGE REG VOUT PG calboost

* load switch gate and its leakage, and a 10 uA step from 1.8 to 2.79 us for the output resistance
CLOAD VOUT 0 {cload}
BLOAD VOUT 0 I={iload}*min(1, max(v(vout), 0)/0.05)
ISTEP VOUT 0 PWL(0 0 1.8u 0 1.801u 10u 2.79u 10u 2.791u 0)

.tran 0.1n 3.2u uic
.control
save v(en) v(vout) v(vdd)
run
let en = v(en)
let vout = v(vout)
let vdd = v(vdd)
write model_pump.raw en vout vdd
.endc
.end
