* calboost: fast-wake gate-drive charge pump

.include calboost_clockgen.spice
.include calboost_pump.spice
.include calboost_pump_core.spice
.include calboost_booster.spice
.include calboost_detector.spice
.include calboost_discharge.spice
.include calboost_regulator.spice

.subckt calboost VDD VSS CLK VREF EN TEST SEQ_ENABLE SEQ_DISCHARGE REG VOUT PG
XCLOCKGEN VDD VSS CLK EN TEST SEQ_ENABLE SEQ_DISCHARGE REG VDRV FB13_DONE FB2_DONE P1 P2 A13 A2 A13_AUX BCLK BCLK_B DISCHARGE DETECT_ON REG_ON calboost_clockgen
XPUMP VDD VSS P1 P2 A13 A2 A13_AUX BCLK BCLK_B DETECT_ON VOUT FB13_DONE FB2_DONE calboost_pump
XDETECTOR VDD VSS VOUT VREF DETECT_ON PG VFB calboost_detector
XDISCHARGE VSS VOUT DISCHARGE VDD calboost_discharge
XREGULATOR VDD VSS VREF VFB REG_ON PG VDRV calboost_regulator
.ends calboost
