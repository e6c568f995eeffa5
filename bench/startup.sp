* calboost startup: supply ramp with enable already high
.include ../netlist/calboost.spice

* Every node starts at zero with the supply, then VDD settles at 1 us.
VVDD VDD 0 PWL(0 0 1u {vdd})
VCLK CLK_SOURCE 0 PULSE(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
RCLK CLK_SOURCE CLK 200
VREF VREF_SOURCE 0 {vref}
RREF VREF_SOURCE VREF 10k
REN VDD EN 10k
RTEST TEST 0 10k
RSEQ_ENABLE SEQ_ENABLE 0 10k
RSEQ_DISCHARGE SEQ_DISCHARGE 0 10k
RREG REG 0 10k

XDUT VDD 0 CLK VREF EN TEST SEQ_ENABLE SEQ_DISCHARGE REG VOUT PG calboost

CLOAD VOUT 0 {cload}
BLOAD VOUT 0 I={iload}*min(1, max(v(vout), 0)/0.05)

.tran 0.1n 2.5u uic
.save v(pg) v(vout) v(xdut.xpump.xboost.vbst)

* A PG that rose during the ramp and stayed high counts as zero. A PG low at the end fails.
.meas tran pg_rise when v(pg)={vdd/2} rise=last
.meas tran pg_end find v(pg) at=2.5u
.meas tran vout_end find v(vout) at=2.5u
.meas tran pgood_us param='pg_end > vdd/2 ? max(pg_rise - 1u, 0)*1e6 : 100'

* Doubler start-up from zero: VBST past 1.5 VDD, counted from the supply settling as pgood_us is.
.meas tran vbst_cross when v(xdut.xpump.xboost.vbst)={1.5*vdd} rise=1
.meas tran vbst_end find v(xdut.xpump.xboost.vbst) at=2.5u
.meas tran vbst_ready_us param='max(vbst_cross - 1u, 0)*1e6'
