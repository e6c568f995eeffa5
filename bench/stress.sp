* calboost stress: wake, steady state, discharge and a second enable with the booster still charged
.include ../netlist/calboost.spice

VVDD VDD 0 PWL(0 0 10n {vdd})
VCLK CLK_SOURCE 0 PULSE(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
RCLK CLK_SOURCE CLK 200
VREF VREF_SOURCE 0 {vref}
RREF VREF_SOURCE VREF 10k

* With REG low, the second enable comes 1 us after disable, while VBST still holds about 2 VDD.
* With REG high, the wake is regulated, REG falls for 1 us while enabled and rises again, which
* brings VOUT down from its unregulated level, and the disable follows 1 us later.
.param reg=0
VEN EN_SOURCE 0 PWL(0 0 110n 0 111n {vdd} {reg > 0.5 ? 3300n : 1500n} {vdd} {reg > 0.5 ? 3301n : 1501n} 0
+ {reg > 0.5 ? 9000n : 2500n} 0 {reg > 0.5 ? 9001n : 2501n} {vdd})
REN EN_SOURCE EN 1k
VREG REG_SOURCE 0 PWL(0 {reg*vdd} 1300n {reg*vdd} 1301n 0 2300n 0 2301n {reg*vdd})
RREG REG_SOURCE REG 10k
RTEST TEST 0 10k
RSEQ_ENABLE SEQ_ENABLE 0 10k
RSEQ_DISCHARGE SEQ_DISCHARGE 0 10k

XDUT VDD 0 CLK VREF EN TEST SEQ_ENABLE SEQ_DISCHARGE REG VOUT PG calboost

CLOAD VOUT 0 {cload}
BLOAD VOUT 0 I={iload}*min(1, max(v(vout), 0)/0.05)

.tran 0.1n {reg > 0.5 ? 4u : 3u} uic
