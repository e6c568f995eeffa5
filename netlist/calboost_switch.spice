* calboost_switch: bootstrapped PMOS charge-transfer switch

.subckt calboost_switch IN OUT FB AUX
* pass device, well on OUT
XMPASS OUT GATE IN OUT sg13_hv_pmos w=30u l=0.4u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u $ about 400 Ohm at 1.3 V drive, a transfer settles well inside a 12 ns window

* gate reset to OUT outside the window
XMAUX GATE AUX OUT OUT sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ resets the gate in a few ns, small so the boost loses little

* bootstrap capacitor
XCB GATE FB cap_cmim w=8.37u l=8.37u $ 105 fF against about 62 fF of gate as it turns on, so k near 0.6

XCWG GATE OUT cparasitic c=4f $ gate strap
.ends calboost_switch
