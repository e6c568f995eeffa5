* calboost regulate: regulated wake, settled level and a 2 to 12 uA load step
.include ../netlist/calboost.spice

* The whole deck runs to 4 us. A row that judges the wake alone sets stop_at before the step at 2.4 us.
.param stop_at=4u

* supply, clock and reference, each through a real source impedance
VVDD VDD 0 PWL(0 0 10n {vdd})
VCLK CLK_SOURCE 0 PULSE(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
RCLK CLK_SOURCE CLK 200
VREF VREF_SOURCE 0 {vref}
RREF VREF_SOURCE VREF 10k

* REG high throughout, enable in the low half of the third clock period
RREG VDD REG 10k
VEN EN_SOURCE 0 PULSE(0 {vdd} 110n 1n 1n 10u 20u)
REN EN_SOURCE EN 1k
RTEST TEST 0 10k
RSEQ_ENABLE SEQ_ENABLE 0 10k
RSEQ_DISCHARGE SEQ_DISCHARGE 0 10k

XDUT VDD 0 CLK VREF EN TEST SEQ_ENABLE SEQ_DISCHARGE REG VOUT PG calboost

* load switch gate, its leakage, and 10 uA more from 2.4 us on, each falling to zero at 0 V
CLOAD VOUT 0 {cload}
BLOAD VOUT 0 I={iload}*min(1, max(v(vout), 0)/0.05)
VSTEP STEP 0 PWL(0 0 2400n 0 2401n 1)
BSTEP VOUT 0 I={10u*v(step)*min(1, max(v(vout), 0)/0.05)}

* The step is held to 1 ns, with gmin at 0.1 nS, 100 iterations a time point and abstol at 1 nA.
* ngspice stops some runs of this deck with timestep too small at the substrate pnp of S1 (XQ1), and
* no setting tried kept every run of it going: each moves the stops to other corners (failure note on
* the regulate bench's timestep stall). python/regulate.py therefore runs the deck again with its next
* settings when a run stops that way, and prints which attempt gave the figures.
.option gmin=1e-10 itl4=100 abstol=1e-9
.tran 0.1n {stop_at} 0 1n uic
.control
save v(en) v(pg) v(vout) v(vdd) i(vvdd) v(step) v(xdut.vdrv) v(xdut.xpump.xboost.vbst) v(xdut.xpump.fb13) v(xdut.xpump.fb2)
+ v(xdut.xpump.n1) v(xdut.xpump.n2) v(xdut.xpump.xcore.g1) v(xdut.xpump.xcore.g2) v(xdut.xpump.xcore.g3)
+ @n.xdut.xclockgen.xmp1cp.nsg13_lv_pmos[ids] @n.xdut.xclockgen.xmp2cp.nsg13_lv_pmos[ids]
run
let en = v(en)
let pg = v(pg)
let vout = v(vout)
let vdd = v(vdd)
let ivdd = -i(vvdd)
let step = v(step)
let vdrv = v(xdut.vdrv)
let idrv = @n.xdut.xclockgen.xmp1cp.nsg13_lv_pmos[ids] + @n.xdut.xclockgen.xmp2cp.nsg13_lv_pmos[ids]
let vbst = v(xdut.xpump.xboost.vbst)
let fb13 = v(xdut.xpump.fb13)
let fb2 = v(xdut.xpump.fb2)
let n1 = v(xdut.xpump.n1)
let n2 = v(xdut.xpump.n2)
let g1 = v(xdut.xpump.xcore.g1)
let g2 = v(xdut.xpump.xcore.g2)
let g3 = v(xdut.xpump.xcore.g3)
write regulate.raw en pg vout vdd ivdd step vdrv idrv vbst fb13 fb2 n1 n2 g1 g2 g3
.endc
