* calboost wake: enable to power-good, steady output and supply power
.include ../netlist/calboost.spice

* supply, clock and reference, each through a real source impedance
VVDD VDD 0 PWL(0 0 10n {vdd})
VCLK CLK_SOURCE 0 PULSE(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
RCLK CLK_SOURCE CLK 200
VREF VREF_SOURCE 0 {vref}
RREF VREF_SOURCE VREF 10k

* enable in the low half of the third clock period
VEN EN_SOURCE 0 PULSE(0 {vdd} 110n 1n 1n 10u 20u)
REN EN_SOURCE EN 1k
RTEST TEST 0 10k
RSEQ_ENABLE SEQ_ENABLE 0 10k
RSEQ_DISCHARGE SEQ_DISCHARGE 0 10k
RREG REG 0 10k

XDUT VDD 0 CLK VREF EN TEST SEQ_ENABLE SEQ_DISCHARGE REG VOUT PG calboost

* load switch gate, its leakage falls to zero at 0 V
CLOAD VOUT 0 {cload}
BLOAD VOUT 0 I={iload}*min(1, max(v(vout), 0)/0.05)

.tran 0.1n 3u uic
.control
save v(en) v(clk) v(pg) v(vout) v(vdd) i(vvdd) v(xdut.xpump.xboost.vbst) v(xdut.p1) v(xdut.xpump.fb13) v(xdut.xpump.fb2) @q.xdut.xpump.xq1.qpnpmpa[ic] @q.xdut.xpump.xq1d.qpnpmpa[ic] @q.xdut.xpump.xq2.qpnpmpa[ic] @q.xdut.xpump.xq2d.qpnpmpa[ic] @q.xdut.xpump.xq3.qpnpmpa[ic] @q.xdut.xpump.xq3d.qpnpmpa[ic]
+ v(xdut.xpump.n1) v(xdut.xpump.n2) v(xdut.xpump.xcore.g1) v(xdut.xpump.xcore.g2) v(xdut.xpump.xcore.g3)
run
let en = v(en)
let clk = v(clk)
let pg = v(pg)
let vout = v(vout)
let vdd = v(vdd)
let ivdd = -i(vvdd)
let vbst = v(xdut.xpump.xboost.vbst)
let isub = -(@q.xdut.xpump.xq1.qpnpmpa[ic] + @q.xdut.xpump.xq1d.qpnpmpa[ic] + @q.xdut.xpump.xq2.qpnpmpa[ic] + @q.xdut.xpump.xq2d.qpnpmpa[ic] + @q.xdut.xpump.xq3.qpnpmpa[ic] + @q.xdut.xpump.xq3d.qpnpmpa[ic])
let p1 = v(xdut.p1)
let fb13 = v(xdut.xpump.fb13)
let fb2 = v(xdut.xpump.fb2)
let n1 = v(xdut.xpump.n1)
let n2 = v(xdut.xpump.n2)
let g1 = v(xdut.xpump.xcore.g1)
let g2 = v(xdut.xpump.xcore.g2)
let g3 = v(xdut.xpump.xcore.g3)
write wake.raw en clk pg vout vdd ivdd vbst isub p1 fb13 fb2 n1 n2 g1 g2 g3
.endc
