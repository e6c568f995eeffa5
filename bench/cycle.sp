* calboost cycle: enable, power-good, disable, discharge and a second enable
.include ../netlist/calboost.spice

VVDD VDD 0 PWL(0 0 10n {vdd})
VCLK CLK_SOURCE 0 PULSE(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
RCLK CLK_SOURCE CLK 200
VREF VREF_SOURCE 0 {vref}
RREF VREF_SOURCE VREF 10k

* Enable in a low clock half, disable 1.14 us later, enable again in a high half 1.1 us after that.
VEN EN_SOURCE 0 PWL(0 0 110n 0 111n {vdd} 1250n {vdd} 1251n 0 2350n 0 2351n {vdd})
REN EN_SOURCE EN 1k
RTEST TEST 0 10k
RSEQ_ENABLE SEQ_ENABLE 0 10k
RSEQ_DISCHARGE SEQ_DISCHARGE 0 10k
RREG REG 0 10k

XDUT VDD 0 CLK VREF EN TEST SEQ_ENABLE SEQ_DISCHARGE REG VOUT PG calboost

CLOAD VOUT 0 {cload}
BLOAD VOUT 0 I={iload}*min(1, max(v(vout), 0)/0.05)

.tran 0.1n 3.4u uic
.control
save v(en) v(clk) v(pg) v(vout) v(vdd)
run
let en = v(en)
let clk = v(clk)
let pg = v(pg)
let vout = v(vout)
let vdd = v(vdd)
write cycle.raw en clk pg vout vdd
.endc
