* calboost_pump_core: pumping capacitors and bootstrapped switches, the drawn leaf

.subckt calboost_pump_core VDD VSS P1 P2 FB13 FB2 A13_AUX N1 N2 VOUT W1 W2 W3
* C1 and C2, 16 units of 1 pF in one common-centroid array, top plates on the pump nodes
XC1_1 N1 P1 cap_cmim w=25.82u l=25.82u
XC1_2 N1 P1 cap_cmim w=25.82u l=25.82u
XC1_3 N1 P1 cap_cmim w=25.82u l=25.82u
XC1_4 N1 P1 cap_cmim w=25.82u l=25.82u
XC1_5 N1 P1 cap_cmim w=25.82u l=25.82u
XC1_6 N1 P1 cap_cmim w=25.82u l=25.82u
XC1_7 N1 P1 cap_cmim w=25.82u l=25.82u
XC1_8 N1 P1 cap_cmim w=25.82u l=25.82u
XC2_1 N2 P2 cap_cmim w=25.82u l=25.82u
XC2_2 N2 P2 cap_cmim w=25.82u l=25.82u
XC2_3 N2 P2 cap_cmim w=25.82u l=25.82u
XC2_4 N2 P2 cap_cmim w=25.82u l=25.82u
XC2_5 N2 P2 cap_cmim w=25.82u l=25.82u
XC2_6 N2 P2 cap_cmim w=25.82u l=25.82u
XC2_7 N2 P2 cap_cmim w=25.82u l=25.82u
XC2_8 N2 P2 cap_cmim w=25.82u l=25.82u

* S1, VDD to node 1 in window 13, well tied to OUT through a resistor
XM1 N1 G1 VDD W1 sg13_hv_pmos w=30u l=0.4u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u $ about 400 Ohm at 1.3 V drive, a transfer settles well inside a 12 ns window
XM1AUX G1 A13_AUX N1 W1 sg13_hv_pmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ pulls G1 down one VDD with node 1 in the 2 ns before the window
XR1W W1 N1 W1 rppd w=0.5u l=4.5u b=0 $ about 2.3 kOhm: the well follows OUT between edges, but a forward-biased junction only charges it up
XCB1 G1 FB13 cap_cmim w=8.37u l=8.37u $ 105 fF against about 62 fF of gate as it turns on, so k near 0.6

* S2, node 1 to node 2 in window 2, well tied to OUT through a resistor
XM2 N2 G2 N1 W2 sg13_hv_pmos w=30u l=0.4u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u $ same as S1
XM2AUX G2 N1 N2 W2 sg13_hv_pmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ on while node 1 is low, so G2 follows node 2 down in the phase gap
XR2W W2 N2 W2 rppd w=0.5u l=4.5u b=0 $ same as S1
XCB2 G2 FB2 cap_cmim w=8.37u l=8.37u $ same k as S1

* S3, node 2 to VOUT in window 13, well tied to OUT through a resistor
XM3 VOUT G3 N2 W3 sg13_hv_pmos w=30u l=0.4u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u $ same as S1
XM3AUX G3 N2 VOUT W3 sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds G3 at VOUT while node 2 is low
XR3W W3 VOUT W3 rppd w=0.5u l=4.5u b=0 $ same as S1
XCB3 G3 FB13 cap_cmim w=8.37u l=8.37u $ same k as S1
.ends calboost_pump_core
