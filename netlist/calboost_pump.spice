* calboost_pump: drawn core, clock booster and the substrate pnp of each switch

.subckt calboost_pump VDD VSS P1 P2 A13 A2 A13_AUX BCLK BCLK_B ENABLE VOUT FB13_DONE FB2_DONE
XCORE VDD VSS P1 P2 FB13 FB2 A13_AUX N1 N2 VOUT W1 W2 W3 calboost_pump_core

* Each p+ junction in a switch well is the emitter of a vertical pnp to the substrate, which neither
* the MOS model nor the extraction holds, so this wrapper keeps the only copy. One pnp takes the
* junctions on IN (pass source), the other those on OUT (pass drain and auxiliary source), with areas
* as extracted. The drawn well (353 um2 for S1 and S2, 342 um2 for S3) is shared between the two by
* emitter area, which keeps its capacitance to the substrate once.
XQ1 VSS W1 VDD pnpMPA a=7.2p p=42.88u ac=187p pc=41.4u
XQ1D VSS W1 N1 pnpMPA a=6.38p p=36.96u ac=166p pc=36.6u
XQ2 VSS W2 N1 pnpMPA a=7.2p p=42.88u ac=187p pc=41.4u
XQ2D VSS W2 N2 pnpMPA a=6.38p p=36.96u ac=166p pc=36.6u
XQ3 VSS W3 N2 pnpMPA a=7.2p p=42.88u ac=186p pc=41.5u
XQ3D VSS W3 VOUT pnpMPA a=6.04p p=34.96u ac=156p pc=34.9u

* boosted control phases
XBOOST VDD VSS BCLK BCLK_B ENABLE A13 A2 FB13 FB2 FB13_DONE FB2_DONE calboost_booster

XCWO VOUT VSS cparasitic c=30f $ output route to the load switch
.ends calboost_pump
