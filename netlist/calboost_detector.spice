* calboost power-good detector

.subckt calboost_detector VDD VSS VOUT VREF DETECT_ON PG VFB

* divider, 17 units above the tap and 8 below, VFB 7 units above VSS
XRU1 VOUT up1 VSS rhigh w=1u l=56u b=0 $ 80 kOhm unit, 56 um2 holds the ratio to 25 mV at 3 sigma
XRU2 up1 up2 VSS rhigh w=1u l=56u b=0 $ divider unit
XRU3 up2 up3 VSS rhigh w=1u l=56u b=0 $ divider unit
XRU4 up3 up4 VSS rhigh w=1u l=56u b=0 $ divider unit
XRU5 up4 up5 VSS rhigh w=1u l=56u b=0 $ divider unit
XRU6 up5 up6 VSS rhigh w=1u l=56u b=0 $ divider unit
XRU7 up6 up7 VSS rhigh w=1u l=56u b=0 $ divider unit
XRU8 up7 up8 VSS rhigh w=1u l=56u b=0 $ divider unit
XRU9 up8 up9 VSS rhigh w=1u l=56u b=0 $ divider unit
XRU10 up9 up10 VSS rhigh w=1u l=56u b=0 $ divider unit
XRU11 up10 up11 VSS rhigh w=1u l=56u b=0 $ divider unit
XRU12 up11 up12 VSS rhigh w=1u l=56u b=0 $ divider unit
XRU13 up12 up13 VSS rhigh w=1u l=56u b=0 $ divider unit
XRU14 up13 up14 VSS rhigh w=1u l=56u b=0 $ divider unit
XRU15 up14 up15 VSS rhigh w=1u l=56u b=0 $ divider unit
XRU16 up15 up16 VSS rhigh w=1u l=56u b=0 $ divider unit
XRU17 up16 tap VSS rhigh w=1u l=56u b=0 $ divider unit
XRL1 tap VFB VSS rhigh w=1u l=56u b=0 $ divider unit
XRL2 VFB low2 VSS rhigh w=1u l=56u b=0 $ divider unit
XRL3 low2 low3 VSS rhigh w=1u l=56u b=0 $ divider unit
XRL4 low3 low4 VSS rhigh w=1u l=56u b=0 $ divider unit
XRL5 low4 low5 VSS rhigh w=1u l=56u b=0 $ divider unit
XRL6 low5 low6 VSS rhigh w=1u l=56u b=0 $ divider unit
XRL7 low6 low7 VSS rhigh w=1u l=56u b=0 $ divider unit
XRL8 low7 VSS VSS rhigh w=1u l=56u b=0 $ divider unit

* divider unit nodes
XCWUP1 up1 VSS cparasitic c=1f
XCWUP2 up2 VSS cparasitic c=1f
XCWUP3 up3 VSS cparasitic c=1f
XCWUP4 up4 VSS cparasitic c=1f
XCWUP5 up5 VSS cparasitic c=1f
XCWUP6 up6 VSS cparasitic c=1f
XCWUP7 up7 VSS cparasitic c=1f
XCWUP8 up8 VSS cparasitic c=1f
XCWUP9 up9 VSS cparasitic c=1f
XCWUP10 up10 VSS cparasitic c=1f
XCWUP11 up11 VSS cparasitic c=1f
XCWUP12 up12 VSS cparasitic c=1f
XCWUP13 up13 VSS cparasitic c=1f
XCWUP14 up14 VSS cparasitic c=1f
XCWUP15 up15 VSS cparasitic c=1f
XCWUP16 up16 VSS cparasitic c=1f
XCWLOW2 low2 VSS cparasitic c=1f
XCWLOW3 low3 VSS cparasitic c=1f
XCWLOW4 low4 VSS cparasitic c=1f
XCWLOW5 low5 VSS cparasitic c=1f
XCWLOW6 low6 VSS cparasitic c=1f
XCWLOW7 low7 VSS cparasitic c=1f

* speed-up capacitors
* The bottom one is much smaller than 17/8 of the top one because the comparator's gates and the
* wire hang on the tap, and the regulator's input gates on VFB load it through one 80 kOhm unit. Both
* follow the same MIM corner, so the ratio holds across corners.
XCT VOUT tap cap_cmim w=10u l=10u $ 150 fF, sets the tap's step response
XCB tap VSS cap_cmim w=9.5u l=9.5u $ 135 fF, the tap within 1.5% of its final level 30 ns after a step
XCWTAP tap VSS cparasitic c=5f $ tap route estimate
XCWREF VREF VSS cparasitic c=10f $ VREF route estimate

* enable
XMENN det_off DETECT_ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMENP det_off DETECT_ON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic

* bias, about 2 uA at 1.2 V and 27 C
XMBS bias_top det_off VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, a few mV drop
XRB1 bias_top bias1 VSS rhigh w=0.5u l=27u b=0 $ five 80 kOhm units give 0.4 MOhm
XRB2 bias1 bias2 VSS rhigh w=0.5u l=27u b=0 $ bias unit
XRB3 bias2 bias3 VSS rhigh w=0.5u l=27u b=0 $ bias unit
XRB4 bias3 bias4 VSS rhigh w=0.5u l=27u b=0 $ bias unit
XRB5 bias4 nbias VSS rhigh w=0.5u l=27u b=0 $ bias unit
XMNB nbias nbias VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long, so the mirrors track
XMNBOFF nbias det_off VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clamp when off
XCWOFF det_off VSS cparasitic c=3f $ runs to the bias switch and both clamps
XCWBTOP bias_top VSS cparasitic c=1f
XCWB1 bias1 VSS cparasitic c=1f
XCWB2 bias2 VSS cparasitic c=1f
XCWB3 bias3 VSS cparasitic c=1f
XCWB4 bias4 VSS cparasitic c=1f
XCWNB nbias VSS cparasitic c=4f $ mirror gate line under the tail and the second stage

* first stage
XMT tail nbias VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the bias, 4 uA tail
XM1 d1 VREF tail VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 8 um2, about 3 mV offset sigma with the mirror
XM2 o1 tap tail VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XM1
XMP1 d1 d1 VDD VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ wide for a low Vsg, headroom at 1.08 V and -40 C
XMP2 o1 d1 VDD VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches XMP1
XMO1OFF o1 DETECT_ON VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the second stage off
XCWTAIL tail VSS cparasitic c=2f
XCWD1 d1 VSS cparasitic c=2f
XCWO1 o1 VSS cparasitic c=2f

* hysteresis
* The extra tap-side device joins only once the output has tripped, so it lowers the falling
* trip point and leaves the rising one alone. Its switch sits on the drain side, because a
* floating source node kicked the tail and made PG glitch, and it takes its gate from o2 rather
* than the logic, because the sharper loop stalled the simulator.
XMH hyst tap tail VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half of XM2 sets the hysteresis
XMHS o1 o2 hyst VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch
XCWHYST hyst VSS cparasitic c=1f

* second stage
XMP3 o2 o1 VDD VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ equal to XMP1, so 2 uA at balance
XMN3 o2 nbias VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ equal to XMNB, 2 uA, no systematic offset
XMO2OFF o2 det_off VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clamp when off
XCWO2 o2 VSS cparasitic c=2f

* output logic
XMI1N trip_b o2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMI1P trip_b o2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMI2N trip trip_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
XMI2P trip trip_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMNDA pg_b trip nand_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair at twice the width
XMNDB nand_mid DETECT_ON VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair at twice the width
XMPDA pg_b trip VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMPDB pg_b DETECT_ON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMOUTN PG pg_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives a flop, a pad buffer and wire
XMOUTP PG pg_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives a flop, a pad buffer and wire
XCWTRIPB trip_b VSS cparasitic c=1f
XCWTRIP trip VSS cparasitic c=1f
XCWMID nand_mid VSS cparasitic c=1f
XCWPGB pg_b VSS cparasitic c=1f

.ends calboost_detector
