* calboost_pump: two-stage bootstrapped Dickson core

.subckt calboost_pump VDD VSS P1 P2 A13 A2 A13_AUX BCLK BCLK_B VOUT FB13_DONE FB2_DONE
* stage 1 pumping capacitor, 8 units of 1 pF
XC1_1 N1 P1 cap_cmim w=25.82u l=25.82u
XC1_2 N1 P1 cap_cmim w=25.82u l=25.82u
XC1_3 N1 P1 cap_cmim w=25.82u l=25.82u
XC1_4 N1 P1 cap_cmim w=25.82u l=25.82u
XC1_5 N1 P1 cap_cmim w=25.82u l=25.82u
XC1_6 N1 P1 cap_cmim w=25.82u l=25.82u
XC1_7 N1 P1 cap_cmim w=25.82u l=25.82u
XC1_8 N1 P1 cap_cmim w=25.82u l=25.82u

* stage 2 pumping capacitor, 8 units of 1 pF
XC2_1 N2 P2 cap_cmim w=25.82u l=25.82u
XC2_2 N2 P2 cap_cmim w=25.82u l=25.82u
XC2_3 N2 P2 cap_cmim w=25.82u l=25.82u
XC2_4 N2 P2 cap_cmim w=25.82u l=25.82u
XC2_5 N2 P2 cap_cmim w=25.82u l=25.82u
XC2_6 N2 P2 cap_cmim w=25.82u l=25.82u
XC2_7 N2 P2 cap_cmim w=25.82u l=25.82u
XC2_8 N2 P2 cap_cmim w=25.82u l=25.82u

* charge-transfer switches
XS1 VDD N1 FB13 A13_AUX calboost_switch
XS2 N1 N2 FB2 N1 calboost_switch
XS3 N2 VOUT FB13 N2 calboost_switch

* Each switch's p+ source in its well is the emitter of a vertical pnp to the substrate, which the MOS model leaves out.
XQ1 VSS N1 VDD pnpMPA a=7.2p p=42.88u ac=120p pc=46u
XQ2 VSS N2 N1 pnpMPA a=7.2p p=42.88u ac=120p pc=46u
XQ3 VSS VOUT N2 pnpMPA a=7.2p p=42.88u ac=120p pc=46u

* boosted control phases
XBOOST VDD VSS BCLK BCLK_B A13 A2 FB13 FB2 FB13_DONE FB2_DONE calboost_booster

* estimated wire loads
XCW1 N1 VSS cparasitic c=25f $ node 1 across the array
XCW2 N2 VSS cparasitic c=25f $ node 2 across the array
XCWP1 P1 VSS cparasitic c=110f $ bottom plates of C1 and the strap across the array
XCWP2 P2 VSS cparasitic c=110f $ bottom plates of C2 and the strap across the array
XCWO VOUT VSS cparasitic c=30f $ output to the load switch
.ends calboost_pump
