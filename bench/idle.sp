* calboost idle: supply current with EN low, clock running and then stopped
.include ../netlist/calboost.spice

* supply, clock and reference, each through a real source impedance
VVDD VDD 0 PWL(0 0 10n {vdd})
VCLK CLK_SOURCE 0 PULSE(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk} {clock_cycles})
RCLK CLK_SOURCE CLK 200
VREF VREF_SOURCE 0 {vref}
RREF VREF_SOURCE VREF 10k

* every control input held low, so the pump stays disabled and VOUT discharged
REN EN 0 1k
RTEST TEST 0 10k
RSEQ_ENABLE SEQ_ENABLE 0 10k
RSEQ_DISCHARGE SEQ_DISCHARGE 0 10k
RREG REG 0 10k

XDUT VDD 0 CLK VREF EN TEST SEQ_ENABLE SEQ_DISCHARGE REG VOUT PG calboost

CLOAD VOUT 0 {cload}
BLOAD VOUT 0 I={iload}*min(1, max(v(vout), 0)/0.05)

* The clock stops after 50 cycles (2 us at 25 MHz), and the run goes on 2 us with it low.
.param clock_cycles=50
.tran 0.1n 4u uic
.control
save v(clk) v(vout) v(pg) v(vdd) i(vvdd)
run
let clk = v(clk)
let vout = v(vout)
let pg = v(pg)
let vdd = v(vdd)
let ivdd = -i(vvdd)
write idle.raw clk vout pg vdd ivdd
.endc
