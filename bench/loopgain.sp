calboost regulator: loop gain through a behavioural pump model

.include ../netlist/calboost_detector.spice
.include ../netlist/calboost_regulator.spice

* The pump model's r_eq, c_eq and pump_gain come from the command line (--at), one set a corner.
.csparam vref_level={vref}

* supply, reference and enables
Vsupply VDD 0 {vdd}
Vreference vref_source 0 {vref}
Rreference vref_source VREF 10k
Venable enable_source 0 {vdd}
Renable enable_source DETECT_ON 2k
Rregon VDD REG_ON 10k
Rpg VDD PG 10k

xdetector VDD 0 VOUT VREF DETECT_ON detector_pg VFB calboost_detector
xdut VDD 0 VREF VFB REG_ON PG VDRV calboost_regulator

* Plate drivers' mean load on VDRV. Their 1 pC pulses have no part in the small-signal loop.
Rdrivers VDRV 0 15k

* Loop break. The model's input draws no current, so a series source there gives the loop gain exactly.
Vinject drive VDRV dc 0 ac 1

* Pump model: VDD + pump_gain times the plate swing, behind R_EQ, into C_EQ and the load.
* The line delays VDRV by 60 ns, the pump's sampled delay of one 40 ns period plus the half period by
* which the period average lags (its magnitude stays within 0.3% of 1 up to 1 MHz).
Eline line_in 0 drive 0 1
Tdelay line_in 0 line_out 0 z0=1k td=60n
Rline line_out 0 1k
Bpump pump_open 0 V={vdd}+{pump_gain}*v(line_out)
Rpump pump_open VOUT {r_eq}
Cpump VOUT 0 {c_eq+cload}
Iload VOUT 0 {iload}

* A 1 TOhm shunt on every node, as in the trip bench, where gmin and source stepping failed without it
.option rshunt=1e12

.control
* ngspice's last fallback, the transient op, is switched off: it stops 10 us in, before ctrl has settled.
* A failed operating point then fails the run.
optran 1 1 1 0 1u 0
let vout_v = 0

* operating point, loop closed
op
let vout_v = v(VOUT)
if vout_v le 0
  echo "Error: no operating point"
  quit 1
end
let vdrv_v = v(VDRV)
let ctrl_v = v(xdut.ctrl)
echo "vout_v = $&vout_v"
echo "vdrv_v = $&vdrv_v"
echo "ctrl_v = $&ctrl_v"
if abs(vout_v-25/7*vref_level) gt 0.1
  echo "Error: VOUT is not within 0.1 V of VREG, so the loop is not in charge"
  quit 1
end

* loop gain, broken at the model's input
ac dec 50 1 100meg
let loop = -v(VDRV)/v(drive)
let loop_mag = db(loop)
let margin = 180+180/pi*cph(loop)
let frequency_khz = frequency/1e3
setscale frequency_khz
let loop_gain_db = 0
let crossover_khz = 0
let phase_margin_deg = -1000
meas ac loop_gain_db find loop_mag at=1e-3
meas ac crossover_khz when loop_mag=0 fall=1
meas ac phase_margin_deg find margin when loop_mag=0 fall=1
if abs(margin[0]-180) gt 5
  echo "Error: the loop is not a negative feedback at 1 Hz"
  quit 1
end
if (crossover_khz le 0) | (phase_margin_deg le -1000)
  echo "Error: the loop gain does not fall through 0 dB"
  quit 1
end
let above = loop_mag-1000*(frequency_khz le crossover_khz)
if vecmax(above) gt 0
  echo "Error: the loop gain rises above 0 dB again beyond the crossover"
  quit 1
end
.endc
.end
