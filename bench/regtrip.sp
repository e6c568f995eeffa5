calboost regulator: trip level on a slow VOUT ramp, and the error amplifier's open-loop gain

.include ../netlist/calboost_detector.spice
.include ../netlist/calboost_regulator.spice

* timing
* VOUT steps ramp_half below the balance that the servo found, and ctrl settles there. The
* triangle then runs up and back. Each crossing lags by
* the ramp rate times ctrl's time constant (about 5 mV at tt), so trip_v is their mean.
.param ramp_half=10m
.param ramp_slope=650 $ V/s, 0.65 mV/us
.param ramp_start=60u $ six of ctrl's time constants at ss_cold
.param turn_at={ramp_start+2*ramp_half/ramp_slope}
.param ramp_end={turn_at+2*ramp_half/ramp_slope}
.csparam ramp_start={ramp_start}
.csparam turn_at={turn_at}
.csparam ramp_end={ramp_end}
.csparam balance={vref}

* supply, reference and enables
Vsupply VDD 0 {vdd}
Vreference vref_source 0 {vref}
Rreference vref_source VREF 10k
Venable enable_source 0 {vdd}
Renable enable_source DETECT_ON 2k
Rregon VDD REG_ON 10k

* VOUT: the servo's level, the ac stimulus and the triangle
Vtriangle triangle 0 pwl(0 0 100n {-ramp_half} {ramp_start} {-ramp_half} {turn_at} {ramp_half} {ramp_end} {-ramp_half})
Vstimulus stimulus 0 dc 0 ac 1
Boutput vout_source 0 V=v(servo)+v(triangle)+v(stimulus)
Routput vout_source VOUT 1k

* DC servo. It moves VOUT until ctrl sits at VREF, within 0.15 V of VREG and with a gain of 50, so
* ctrl stays within about 2 mV of VREF unless the servo runs out of range. Behind its filter it is
* closed at DC and open above a microhertz, so ac and tran see VOUT held where it left it.
Bservo servo_drive 0 V={25/7}*v(VREF)+0.15*tanh(333*(v(xdut.ctrl)-v(VREF)))
Rservo servo_drive servo 1meg
Cservo servo 0 1

xdetector VDD 0 VOUT VREF DETECT_ON PG VFB calboost_detector
xdut VDD 0 VREF VFB REG_ON PG VDRV calboost_regulator

* ctrl averaged over 200 ns
Bctrl ctrl_copy 0 V=v(xdut.ctrl)
Rctrl ctrl_copy ctrl_average 20k
Cctrl ctrl_average 0 10p

* Plate drivers' load on VDRV, their mean current (about 60 uA at 0.9 V). The 1 pC pulses of the
* plate edges are left out, since stepping through them cost about 2 CPU minutes a run. With them,
* the ramp's balance lay within 1.1 mV of the pulse-free operating point in 30 samples at ss_cold.
Rdrivers VDRV 0 15k

* A 1 TOhm shunt on every node lets Newton find the operating point of every mismatch sample. Without
* it, gmin and source stepping failed for 5 of 30 samples at ss_cold. It adds 1 pA per volt.
.option rshunt=1e12

.control
* ngspice's last fallback, the transient op, is switched off. It would run the servo's filter for
* 10 us, far from settled, so a failed operating point fails the run instead.
optran 1 1 1 0 1u 0
let trip_dc_v = 0
let tran_points = 0

* balance
op
let trip_dc_v = v(VOUT)
if trip_dc_v le 0
  echo "Error: no operating point"
  quit 1
end
let servo_error = abs(v(xdut.ctrl)-balance)
echo "trip_dc_v = $&trip_dc_v"
if servo_error gt 10m
  echo "Error: the servo ran out of range and left ctrl $&servo_error V from VREF"
  quit 1
end

* open-loop gain, VFB to ctrl, of this same regulator at the balance, its VDRV stage loading ctrl
ac dec 20 1 100meg
let gain = db(v(xdut.ctrl)/v(VFB))
let frequency_mhz = frequency/1e6
setscale frequency_mhz
let gain_db = 0
let unity_mhz = 0
meas ac gain_db find gain at=1e-6
meas ac unity_mhz when gain=0
if unity_mhz le 0
  echo "Error: the open-loop gain does not fall to 0 dB"
  quit 1
end

* crossings of ctrl through VREF
* The crossings are taken on ctrl's 200 ns average, which delays both alike and leaves their mean.
* The falling ramp's crossing is looked for after the turn.
tran 20n $&ramp_end
let tran_points = length(v(ctrl_average))
if tran_points le 0
  echo "Error: the transient did not run"
  quit 1
end
let trip_up_v = 0
let trip_down_v = 0
meas tran trip_up_v find v(VOUT) when v(ctrl_average)=$&balance fall=1 td=$&ramp_start
meas tran trip_down_v find v(VOUT) when v(ctrl_average)=$&balance rise=1 td=$&turn_at
let ctrl_before_ramp = v(ctrl_average)+10*(((time lt ramp_start-1u)+(time gt ramp_start)) gt 0)
let ctrl_rising_ramp = v(ctrl_average)+10*(((time lt ramp_start)+(time ge turn_at)) gt 0)
let ctrl_falling_ramp = v(ctrl_average)-10*(time lt turn_at)
if vecmin(ctrl_before_ramp) le balance
  echo "Error: ctrl was not above VREF when the ramp started"
  quit 1
end
if (vecmin(ctrl_rising_ramp) ge balance) | (vecmax(ctrl_falling_ramp) le balance)
  echo "Error: ctrl did not cross VREF on both halves of the triangle, which a lag over ramp_half would explain"
  quit 1
end
if (trip_up_v le 0) | (trip_down_v le 0)
  echo "Error: a crossing was not measured"
  quit 1
end
let trip_v = (trip_up_v+trip_down_v)/2
let trip_spread_mv = (trip_up_v-trip_down_v)*1e3
echo "trip_v = $&trip_v"
echo "trip_spread_mv = $&trip_spread_mv"
.endc
.end
