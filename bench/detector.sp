calboost detector: rising threshold on a slow ramp, hysteresis and step delay

.include ../netlist/calboost_detector.spice
.include ../netlist/calboost_regulator.spice

* timing
.param enable_at=0.3u
.param rise_start=1u rise_time=20u
.param fall_start={rise_start+rise_time+1u} fall_time=6.67u
.param step_at={fall_start+fall_time+1.5u}

* supply, reference and enable
Vsupply VDD 0 {vdd}
Vreference vref_source 0 {vref}
Rreference vref_source VREF 10k
Venable enable_source 0 pwl(0 0 {enable_at} 0 {enable_at+1n} {vdd})
Renable enable_source DETECT_ON 2k

* VOUT: 2.2 to 2.8 V at 30 mV/us, 2.55 down to 2.35 V at the same rate, then a 2.4 to 2.6 V step
Voutput vout_source 0 pwl(0 2.2 {rise_start} 2.2 {rise_start+rise_time} 2.8
+ {fall_start-0.5u} 2.8 {fall_start-0.5u+1n} 2.55 {fall_start} 2.55 {fall_start+fall_time} 2.35
+ {step_at-1u} 2.35 {step_at-1u+1n} 2.4 {step_at} 2.4 {step_at+1n} 2.6)
Routput vout_source VOUT 1k

xdut VDD 0 VOUT VREF DETECT_ON PG VFB calboost_detector

* VFB load: the regulator itself, off as in normal mode (REG_ON low), which holds its own VDRV at VDD
xregulator VDD 0 VREF VFB 0 0 VDRV calboost_regulator

* PG load: a minimum inverter and wire
XMLOADN load_out PG 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMLOADP load_out PG VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XCWPG PG 0 cparasitic c=20f

* The step is held to 5 ns. With the default 10 ns, about one mismatch sample in several hundred
* took a step across the comparator's flip and stopped with timestep too small.
.tran 10n {step_at+0.5u} 0 5n

* The divider and comparator lag VOUT by about 0.2 us at this small overdrive, so the 30 mV/us
* ramp reads the threshold about 5 mV high.

.meas tran pg_off_v max v(PG) from=0 to={enable_at}
.meas tran supply_avg avg i(Vsupply) from={rise_start-0.2u} to={rise_start}
.meas tran supply_ua param='-supply_avg*1e6'
.meas tran divider_v avg v(VOUT) from={rise_start+rise_time+0.2u} to={fall_start-0.6u}
.meas tran divider_avg avg i(Voutput) from={rise_start+rise_time+0.2u} to={fall_start-0.6u}
.meas tran divider_ua param='-divider_avg*1e6'
.meas tran threshold_v find v(VOUT) when v(PG)={vdd/2} rise=1
.meas tran falling_v find v(VOUT) when v(PG)={vdd/2} fall=1
.meas tran hysteresis_mv param='(threshold_v-falling_v)*1e3'
.meas tran step_cross when v(VOUT)=2.5 rise=1 from={step_at}
.meas tran step_pg when v(PG)={vdd/2} rise=1 from={step_at}
.meas tran delay_ns param='(step_pg-step_cross)*1e9'
.end
