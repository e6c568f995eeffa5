* calboost_pump: drawn core, clock booster and the substrate pnp of each switch

.subckt calboost_pump VDD VSS P1 P2 A13 A2 A13_AUX BCLK BCLK_B ENABLE VOUT FB13_DONE FB2_DONE
XCORE VDD VSS P1 P2 FB13 FB2 A13_AUX N1 N2 VOUT calboost_pump_core

* Each switch's p+ source in its well is the emitter of a vertical pnp to the substrate, which neither
* the MOS model nor the extraction holds, so this wrapper keeps the only copy.
XQ1 VSS N1 VDD pnpMPA a=7.2p p=42.88u ac=120p pc=46u
XQ2 VSS N2 N1 pnpMPA a=7.2p p=42.88u ac=120p pc=46u
XQ3 VSS VOUT N2 pnpMPA a=7.2p p=42.88u ac=120p pc=46u

* boosted control phases
XBOOST VDD VSS BCLK BCLK_B ENABLE A13 A2 FB13 FB2 FB13_DONE FB2_DONE calboost_booster

XCWO VOUT VSS cparasitic c=30f $ output route to the load switch
.ends calboost_pump
