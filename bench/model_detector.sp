* calboost detector delay on a wake-shaped edge, for the real-number model
.include ../netlist/calboost_detector.spice
.include ../netlist/calboost_regulator.spice

* The command sets the edge from the pump fit (fit_settled, fit_tau, fit_start) and the
* rising threshold from the slow ramp (fit_threshold).
.param enable_at=110n
.param fit_origin={enable_at+0.5n+fit_start}

* supply, reference and enable
Vsupply VDD 0 {vdd}
Vreference vref_source 0 {vref}
Rreference vref_source VREF 10k
Venable enable_source 0 pwl(0 0 {enable_at} 0 {enable_at+1n} {vdd})
Renable enable_source DETECT_ON 2k

* VOUT rises as the fitted pump does from the enable on
BOUTPUT vout_source 0 V={fit_settled*(1-exp(-max(time-fit_origin, 0)/fit_tau))}
Routput vout_source VOUT 1k

xdut VDD 0 VOUT VREF DETECT_ON PG VFB calboost_detector

* VFB load: the regulator itself, off as in normal mode (REG_ON low), which holds its own VDRV at VDD
xregulator VDD 0 VREF VFB 0 0 VDRV calboost_regulator

* PG load: a minimum inverter and wire
XMLOADN load_out PG 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMLOADP load_out PG VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XCWPG PG 0 cparasitic c=20f

.tran 0.2n {enable_at+3u}

.meas tran edge_cross when v(VOUT)={fit_threshold} rise=1
.meas tran edge_pg when v(PG)={vdd/2} rise=1
.meas tran edge_delay_ns param='(edge_pg-edge_cross)*1e9'
.end
