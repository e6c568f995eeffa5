* calboost_regulator: clock-amplitude regulator, error amplifier and VDRV buffer

.subckt calboost_regulator VDD VSS VREF VFB REG_ON PG VDRV
* Mode. The bias runs from REG_ON. The loop takes over once VOUT nears VREG (the approach comparator
* below) or at PG, whichever comes first, and keeps it until REG_ON falls. PG alone comes too late at
* 1.32 V, where the detector's delay lets two full-amplitude pump steps through.
XIREG REG_ON reg_on_b VDD VSS calboost_regulator_inv wn=0.5u wp=1u
XIPG PG pg_b VDD VSS calboost_regulator_inv wn=0.5u wp=1u
XNNEAR approach_b pg_b near VDD VSS calboost_regulator_nand2
XNSET REG_ON near set_b VDD VSS calboost_regulator_nand2
XNQ set_b loop_b loop VDD VSS calboost_regulator_nand2
XNQB REG_ON loop loop_b VDD VSS calboost_regulator_nand2

* Approach comparator. Its VFB device is eight times wider, so it trips about 70 mV below VREF at
* VFB (about 0.25 V below VREG at VOUT, more when hot), a step or two before VOUT reaches VREG.
XMAT ap_tail nbias VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ equal to XMNB, 2 uA
XMA1 ap_d1 VREF ap_tail VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, so VFB carries little more gate; about 40 mV sigma at VOUT
XMA2 ap_o VFB ap_tail VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ eight times XMA1 sets the trip below VREF
XMAP1 ap_d1 ap_d1 VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror
XMAP2 ap_o ap_d1 VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XMAP1
XMAOFF ap_o REG_ON VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds it far while off
XIAP1 ap_o approach VDD VSS calboost_regulator_inv wn=0.5u wp=1u
XIAP2 approach approach_b VDD VSS calboost_regulator_inv wn=0.5u wp=1u

* bias, about 2 uA at 1.2 V and 27 C
XMBS bias_top reg_on_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, a few mV drop
XRB1 bias_top bias1 VSS rhigh w=0.5u l=27u b=0 $ five 80 kOhm units give 0.4 MOhm
XRB2 bias1 bias2 VSS rhigh w=0.5u l=27u b=0 $ bias unit
XRB3 bias2 bias3 VSS rhigh w=0.5u l=27u b=0 $ bias unit
XRB4 bias3 bias4 VSS rhigh w=0.5u l=27u b=0 $ bias unit
XRB5 bias4 nbias VSS rhigh w=0.5u l=27u b=0 $ bias unit
XMNB nbias nbias VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long, so the mirrors track
XMNBOFF nbias reg_on_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clamp when off

* error amplifier
* An undegenerated pair at about 0.5 uA a side keeps the DC gain near 60, so VOUT moves by only a
* few millivolts as VDD and the load change the VDRV that the loop must hold.
XMET ea_tail_on nbias VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half of XMNB, 1 uA tail
XMETS ea_tail REG_ON ea_tail_on VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail on with the bias
XME1 ea_d1 VREF ea_tail VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 16 um2, about 1.4 mV offset sigma for the pair
XME2 ctrl VFB ea_tail VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XME1
XMEP1 ea_d1 ea_d1 VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 16 um2 mirror, adds under 1 mV sigma
XMEP2 ctrl ea_d1 VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XMEP1
XCC ctrl ctrl_zero cap_cmim w=44.7u l=44.7u $ 3 pF integrator, crossover near 300 kHz at the corner of highest gain
* The zero gives the proportional band. On the approach ctrl sits I Rz above the integrator's own level
* and falls as the error closes, so VDRV starts down before VOUT reaches VREG. With Rz Cc = 0.3 us,
* longer than the last steps of a wake take, the integrator winds up less than the band falls.
XRZ ctrl_zero VSS VSS rhigh w=1u l=70u b=0 $ 100 kOhm, zero near 530 kHz

* Preset. While the loop is not in charge, ctrl sits at VREF, so when the loop takes over VDRV starts
* near 0.9 V, VREF plus the zero's share of the error (I Rz, 50 to 100 mV while VOUT is still well
* below VREG) less the buffer's skew. That ceiling caps the plate swing at once, where a wound-up
* integrator would hold it at VDD.
* The amplifier runs under the preset, so its mirror is biased when the loop takes over, and its 0.5 uA
* flows into VREF meanwhile. XCC's lower node is held at VSS too. Holding ctrl alone left XCC charged
* to only 0.51 V a few hundred ns after the enable, and at the handover ctrl fell to 0.59 V and VDRV to
* 0.67 V.
XMPRN ctrl loop_b VREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ preset switch
XMPRP ctrl loop VREF VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ preset switch
XMPRZ ctrl_zero loop_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the zero's node, so XCC itself is preset

* VDRV buffer, a current-mirror amplifier in unity gain
* Its pair is skewed so that VDRV settles below ctrl, by more when hot. With an even pair the 24 to 4
* mirrors put VDRV 80 mV above ctrl at ff_hot, the preset ceiling came out near 1.0 V, and VOUT
* reached 3.04 V at 1.32 V.
* It runs from REG_ON, under the bypass, so that its pull-up is ready when the loop takes over. With
* its output stage held off until then, VDRV fell to 0.65 V under the drivers' load before the pull-up
* could turn on, and PG dropped at ff_hot and 1.2 V.
XMBT buf_tail_on nbias VSS VSS sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ five times XMNB, so even at ss_cold the pair stays near balance under the drivers' 60 uA
XMBTS buf_tail REG_ON buf_tail_on VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ tail on with the bias
XMB1 buf_d1 ctrl buf_tail VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ input pair, its offset is taken up by the outer loop
XMB2 buf_d2 VDRV buf_tail VSS sg13_lv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ four times XMB1, so VDRV sits 35 to 60 mV below ctrl
XMBP1 buf_d1 buf_d1 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror reference, one output finger
XMBP2 buf_d2 buf_d2 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror reference
XMBP3 buf_n buf_d2 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ turns the pull-down side
XMBN1 buf_n buf_n VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror reference, one output finger
XMBPO VDRV buf_d1 VDD VDD sg13_lv_pmos w=96u l=0.5u ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u $ 24 times, sources up to about 120 uA at ss_cold
XMBNO VDRV buf_n VSS VSS sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 4 times, since the drivers' own 50 uA pulls VDRV down too, and a standing current costs power
XMBOFF1 buf_d1 REG_ON VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ output off in normal mode
XMBOFF2 buf_d2 REG_ON VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ output off in normal mode
XMBOFF3 buf_n reg_on_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ output off in normal mode

* reservoir and bypass
XCRES VDRV VSS cap_cmim w=81.6u l=81.6u $ 10 pF, about 0.1 V droop for the 1 pC of a settled plate edge, and VDRV can fall 0.4 V in a period
XMBYP VDRV loop VDD VDD sg13_lv_pmos w=600u l=0.13u ng=60 as=117p ad=114p ps=643.4u pd=622.8u $ about 10 Ohm, carries the wake-up plate edges of several mA

* estimated wire loads
XCWRB reg_on_b VSS cparasitic c=3f $ to the bias and buffer clamps
XCWPGB pg_b VSS cparasitic c=1f
XCWNEAR near VSS cparasitic c=1f
XCWSETB set_b VSS cparasitic c=1f
XCWLB loop_b VSS cparasitic c=2f
XCWAT ap_tail VSS cparasitic c=1f
XCWAD1 ap_d1 VSS cparasitic c=1f
XCWAO ap_o VSS cparasitic c=2f
XCWAP approach VSS cparasitic c=1f
XCWAPB approach_b VSS cparasitic c=1f
XCWL loop VSS cparasitic c=20f $ runs to the bypass gate
XCWBT bias_top VSS cparasitic c=1f
XCWB1 bias1 VSS cparasitic c=1f
XCWB2 bias2 VSS cparasitic c=1f
XCWB3 bias3 VSS cparasitic c=1f
XCWB4 bias4 VSS cparasitic c=1f
XCWNB nbias VSS cparasitic c=5f $ runs to three mirrors
XCWETO ea_tail_on VSS cparasitic c=1f
XCWET ea_tail VSS cparasitic c=2f
XCWED1 ea_d1 VSS cparasitic c=2f
XCWCTRL ctrl VSS cparasitic c=5f
XCWCZ ctrl_zero VSS cparasitic c=2f
XCWBTO buf_tail_on VSS cparasitic c=1f
XCWBTL buf_tail VSS cparasitic c=2f
XCWBD1 buf_d1 VSS cparasitic c=5f $ runs to the output device
XCWBD2 buf_d2 VSS cparasitic c=2f
XCWBN buf_n VSS cparasitic c=5f $ runs to the output device
XCWDRV VDRV VSS cparasitic c=40f $ to both drivers
.ends calboost_regulator

.subckt calboost_regulator_inv A Y VDD VSS wn=0.5u wp=1u
XMN Y A VSS VSS sg13_lv_nmos w=wn l=0.13u ng=1 as='wn*0.34u' ad='wn*0.34u' ps='2*(wn+0.34u)' pd='2*(wn+0.34u)'
XMP Y A VDD VDD sg13_lv_pmos w=wp l=0.13u ng=1 as='wp*0.34u' ad='wp*0.34u' ps='2*(wp+0.34u)' pd='2*(wp+0.34u)'
.ends calboost_regulator_inv

.subckt calboost_regulator_nand2 A B Y VDD VSS
XMNA Y A mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB mid B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCWM mid VSS cparasitic c=1f
.ends calboost_regulator_nand2
