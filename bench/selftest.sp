calboost self-test: the sequencer's count against the count read from the waveform

.include ../netlist/calboost.spice

* supply, reference and mode pins
* every node starts at zero, with the supply ramping up in 10 ns
VVDD VDD 0 PWL(0 0 10n {vdd})
VREFIN VREF_IN 0 {vref}
RREF VREF_IN VREF 10k
RTEST VDD TEST 10k
REN EN 0 10k
RREG REG 0 10k

* clock, 1 ns edges through a driver's resistance
VCLK CLK_IN 0 PULSE(0 {vdd} 20n 1n 1n {0.5/fclk - 1n} {1/fclk})
RCLK CLK_IN CLK 200

* gate load and its leakage, which stops at 0 V
CLOAD VOUT 0 {cload}
BLOAD VOUT 0 I = {iload}*min(1, max(V(VOUT), 0)/0.05)

XDUT VDD 0 CLK VREF EN TEST SEQ_ENABLE SEQ_DISCHARGE REG VOUT PG calboost

* reset and start request
VRESET RESET_N 0 PWL(0 0 40n 0 41n {vdd})
VSTART START 0 PWL(0 0 100n 0 101n {vdd})

* sequencer inputs
ASENSE [CLK RESET_N TEST START PG] [clk_d reset_d test_d start_d pg_d] sense
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
ATIEHIGH tie_high tie1
ATIELOW tie_low tie0
.model tie1 d_pullup
.model tie0 d_pulldown

* Window 5 to 25, MSB first. The command compiles the sequencer into the run
* folder, where ngspice runs, so sim_args names the file alone.
ASEQUENCER [clk_d reset_d test_d start_d pg_d
+ tie_low tie_low tie_low tie_low tie_low tie_high tie_low tie_high
+ tie_low tie_low tie_low tie_high tie_high tie_low tie_low tie_high]
+ [enable_d discharge_d shift_d valid_d done_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["calboost_sequencer.vvp"] delay=100p

* sequencer outputs, through a cell's output resistance to the pins
ADRIVE [enable_d discharge_d] [SEQ_ENABLE_OUT SEQ_DISCHARGE_OUT] drive
RENABLE SEQ_ENABLE_OUT SEQ_ENABLE 1k
RDISCHARGE SEQ_DISCHARGE_OUT SEQ_DISCHARGE 1k
AWATCH [shift_d valid_d done_d] [SHIFT_OUT SHIFT_VALID DONE] drive
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

.save V(CLK) V(SEQ_ENABLE) V(PG) V(VDD) V(SHIFT_OUT) V(SHIFT_VALID) V(DONE)
.tran 1n 4u uic
