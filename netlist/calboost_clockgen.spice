* calboost_clockgen: mode select, clock gate, closed-loop four-phase generator

.subckt calboost_clockgen VDD VSS CLK EN TEST SEQ_ENABLE SEQ_DISCHARGE REG VDRV FB13_DONE FB2_DONE P1 P2 A13 A2 A13_AUX BCLK BCLK_B DISCHARGE DETECT_ON REG_ON
* clock input
XICLK1 CLK CLK_B VDD VSS calboost_clockgen_inv wn=0.5u wp=1u
XICLK2 CLK_B CLK_IN VDD VSS calboost_clockgen_inv wn=1u wp=2u

* mode select, EN in normal mode and the sequencer with TEST high
XITEST TEST TEST_B VDD VSS calboost_clockgen_inv wn=0.5u wp=1u
XIEN EN EN_B VDD VSS calboost_clockgen_inv wn=0.5u wp=1u
XNMUX1 TEST_B EN MUX_EN1 VDD VSS calboost_clockgen_nand2 wn=0.6u wp=0.6u
XNMUX2 TEST SEQ_ENABLE MUX_EN2 VDD VSS calboost_clockgen_nand2 wn=0.6u wp=0.6u
XNMUX3 MUX_EN1 MUX_EN2 ENABLE VDD VSS calboost_clockgen_nand2 wn=0.6u wp=0.6u
XNMUX4 TEST_B EN_B MUX_DIS1 VDD VSS calboost_clockgen_nand2 wn=0.6u wp=0.6u
XNMUX5 TEST SEQ_DISCHARGE MUX_DIS2 VDD VSS calboost_clockgen_nand2 wn=0.6u wp=0.6u
XNMUX6 MUX_DIS1 MUX_DIS2 DISCHARGE VDD VSS calboost_clockgen_nand2 wn=1u wp=1u
XIDET1 ENABLE DETECT_B VDD VSS calboost_clockgen_inv wn=0.5u wp=1u
XIDET2 DETECT_B DETECT_ON VDD VSS calboost_clockgen_inv wn=1u wp=2u

* glitch-free clock gate, the enable latch is open while CLK is low
XILAT1 ENABLE ENABLE_B VDD VSS calboost_clockgen_inv wn=0.5u wp=1u
XNLAT1 ENABLE CLK_B LATCH_S VDD VSS calboost_clockgen_nand2 wn=0.6u wp=0.6u
XNLAT2 ENABLE_B CLK_B LATCH_R VDD VSS calboost_clockgen_nand2 wn=0.6u wp=0.6u
XNLAT3 LATCH_S RUN_B RUN VDD VSS calboost_clockgen_nand2 wn=0.6u wp=0.6u
XNLAT4 LATCH_R RUN RUN_B VDD VSS calboost_clockgen_nand2 wn=0.6u wp=0.6u
XNGATE CLK_IN RUN GATED_B VDD VSS calboost_clockgen_nand2 wn=1u wp=1u
XIGATE1 GATED_B PHASE_CLK VDD VSS calboost_clockgen_inv wn=1u wp=2u
XIGATE2 PHASE_CLK PHASE_CLK_B VDD VSS calboost_clockgen_inv wn=1u wp=2u

* Regulated mode follows the latched enable, so the regulator stops with the last pumping phase.
XNREG REG RUN REG_ON_B VDD VSS calboost_clockgen_nand2 wn=0.6u wp=0.6u
XIREG REG_ON_B REG_ON VDD VSS calboost_clockgen_inv wn=0.5u wp=1u

* Pumping phase. It turns only after the closing window's boosted phase is back high (FB13_DONE, FB2_DONE).
XNPH1 PHASE_CLK FB2_DONE PHASE_SET_B VDD VSS calboost_clockgen_nand2 wn=0.6u wp=0.6u
XNPH2 PHASE_CLK_B FB13_DONE PHASE_RESET_B VDD VSS calboost_clockgen_nand2 wn=0.6u wp=0.6u
XNPH3 PHASE_SET_B PHASE_B PHASE VDD VSS calboost_clockgen_nand2 wn=0.6u wp=0.6u
XNPH4 PHASE_RESET_B PHASE PHASE_B VDD VSS calboost_clockgen_nand2 wn=0.6u wp=0.6u

* Phase gap. Each plate rises only once the other is down, so node 2 falls while node 1 is still low
* and S2's auxiliary device can take G2 down to node 2's new level before node 1 rises.
XID1 P1 P1_DOWN_B1 VDD VSS calboost_clockgen_inv wn=1.5u wp=0.3u $ threshold lowered toward VDD/3
XID1B P1_DOWN_B1 P1_DOWN_B2 VDD VSS calboost_clockgen_inv wn=0.3u wp=0.6u
XID1C P1_DOWN_B2 P1_DOWN VDD VSS calboost_clockgen_inv wn=0.3u wp=0.6u
XCD1 P1_DOWN_B2 VSS cap_cmim w=4u l=4u
XID2 P2 P2_DOWN_B1 VDD VSS calboost_clockgen_inv wn=1.5u wp=0.3u $ threshold lowered toward VDD/3
XID2B P2_DOWN_B1 P2_DOWN_B2 VDD VSS calboost_clockgen_inv wn=0.3u wp=0.6u
XID2C P2_DOWN_B2 P2_DOWN VDD VSS calboost_clockgen_inv wn=0.3u wp=0.6u
XCD2 P2_DOWN_B2 VSS cap_cmim w=4u l=4u

* P1 driver, tapered for 8 pF. The last pull-up runs from VDRV, which sets the plate swing.
XNP1 RUN PHASE_B P2_DOWN P1_B VDD VSS calboost_clockgen_nand3 wn=1.2u wp=0.8u
XIP1A P1_B P1_1 VDD VSS calboost_clockgen_inv wn=1.2u wp=2.8u
XMP1BN P1_2 P1_1 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMP1BP P1_2 P1_1 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMP1CN P1 P1_2 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u $ about 100 Ohm into the bottom plates
XMP1CP P1 P1_2 VDRV VDD sg13_lv_pmos w=56u l=0.13u ng=16 as=11.69p ad=10.64p ps=69.68u pd=62.08u $ matches the pull-down

* P2 driver, tapered for 8 pF, its last pull-up on VDRV
XNP2 RUN PHASE P1_DOWN P2_B VDD VSS calboost_clockgen_nand3 wn=1.2u wp=0.8u
XIP2A P2_B P2_1 VDD VSS calboost_clockgen_inv wn=1.2u wp=2.8u
XMP2BN P2_2 P2_1 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMP2BP P2_2 P2_1 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMP2CN P2 P2_2 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u $ about 100 Ohm into the bottom plates
XMP2CP P2 P2_2 VDRV VDD sg13_lv_pmos w=56u l=0.13u ng=16 as=11.69p ad=10.64p ps=69.68u pd=62.08u $ matches the pull-down

* Opening guard. A window opens once its rising plate has passed about 2/3 of the plate swing, so
* the sense inverters run from VDRV, and a level shifter hands a full VDD level to the window gates.
XIS1 P1 P1_LOW VDRV VSS calboost_clockgen_inv wn=0.3u wp=1.5u $ threshold raised toward 2/3 VDRV
XIS1B P1_LOW P1_SENSE VDRV VSS calboost_clockgen_inv wn=0.5u wp=1u
XLS1 P1_SENSE P1_LOW P1_HIGH VDD VSS calboost_clockgen_shift
XIS2 P2 P2_LOW VDRV VSS calboost_clockgen_inv wn=0.3u wp=1.5u $ threshold raised toward 2/3 VDRV
XIS2B P2_LOW P2_SENSE VDRV VSS calboost_clockgen_inv wn=0.5u wp=1u
XLS2 P2_SENSE P2_LOW P2_HIGH VDD VSS calboost_clockgen_shift

* windows
XNA13 PHASE_CLK P2_HIGH A13_B VDD VSS calboost_clockgen_nand2 wn=0.8u wp=0.8u
XIA13 A13_B A13 VDD VSS calboost_clockgen_inv wn=1.5u wp=3.5u
XNA2 PHASE_CLK_B P1_HIGH A2_B VDD VSS calboost_clockgen_nand2 wn=0.8u wp=0.8u
XIA2 A2_B A2 VDD VSS calboost_clockgen_inv wn=1.5u wp=3.5u

* S1 auxiliary gate, high from A13 until FB13 is back high
XNAUX A13_B FB13_DONE A13_AUX VDD VSS calboost_clockgen_nand2 wn=0.6u wp=0.6u

* doubler clocks, buffered CLK and its inverse
XIB1 PHASE_CLK_B BCLK_1 VDD VSS calboost_clockgen_inv wn=0.6u wp=1.4u
XIB2 BCLK_1 BCLK_2 VDD VSS calboost_clockgen_inv wn=1.5u wp=3.5u
XMB3N BCLK BCLK_2 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ 1.5 pF flying capacitor in under 1 ns
XMB3P BCLK BCLK_2 VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
XIBB1 PHASE_CLK BCLK_B1 VDD VSS calboost_clockgen_inv wn=0.6u wp=1.4u
XIBB2 BCLK_B1 BCLK_B2 VDD VSS calboost_clockgen_inv wn=1.5u wp=3.5u
XMBB3N BCLK_B BCLK_B2 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ matches BCLK
XMBB3P BCLK_B BCLK_B2 VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u

* estimated wire loads
XCWCLK CLK VSS cparasitic c=20f $ clock input route
XCWEN EN VSS cparasitic c=5f $ enable input route
XCWTEST TEST VSS cparasitic c=5f $ mode input route
XCWSEQE SEQ_ENABLE VSS cparasitic c=5f $ sequencer route
XCWSEQD SEQ_DISCHARGE VSS cparasitic c=5f $ sequencer route
XCWP1 P1 VSS cparasitic c=40f $ driver to the array
XCWP2 P2 VSS cparasitic c=40f $ driver to the array
XCWA13 A13 VSS cparasitic c=10f $ to the booster
XCWA2 A2 VSS cparasitic c=10f $ to the booster
XCWB BCLK VSS cparasitic c=20f $ to the doubler
XCWBB BCLK_B VSS cparasitic c=20f $ to the doubler
XCWD DISCHARGE VSS cparasitic c=10f $ to the discharge switch
XCWREG REG VSS cparasitic c=5f $ mode input route
XCWDRV VDRV VSS cparasitic c=10f $ from the regulator
XCWREGON REG_ON VSS cparasitic c=10f $ to the regulator
XCWDET DETECT_ON VSS cparasitic c=10f $ to the booster and detector
XCWA13X A13_AUX VSS cparasitic c=5f $ to the core
XCWENA ENABLE VSS cparasitic c=3f $ mode select to latch and detector enable
XCWRUN RUN VSS cparasitic c=5f $ to the clock gate and both drivers
XCWPC PHASE_CLK VSS cparasitic c=5f $ to the phase latch, windows and doubler clock
XCWPCB PHASE_CLK_B VSS cparasitic c=5f $ to the phase latch, windows and doubler clock
XCWD1B2 P1_DOWN_B2 VSS cparasitic c=1f
XCWD2B2 P2_DOWN_B2 VSS cparasitic c=1f
XCWP11 P1_1 VSS cparasitic c=3f $ to the second stage
XCWP12 P1_2 VSS cparasitic c=5f $ across the final stage
XCWP21 P2_1 VSS cparasitic c=3f $ to the second stage
XCWP22 P2_2 VSS cparasitic c=5f $ across the final stage
XCWP1H P1_HIGH VSS cparasitic c=2f
XCWP2H P2_HIGH VSS cparasitic c=2f
XCWB2 BCLK_2 VSS cparasitic c=3f $ across the doubler clock driver
XCWBB2 BCLK_B2 VSS cparasitic c=3f $ across the doubler clock driver
XCWFB13 FB13_DONE VSS cparasitic c=5f $ from the booster
XCWFB2 FB2_DONE VSS cparasitic c=5f $ from the booster
XCWCLKB CLK_B VSS cparasitic c=1f
XCWCLKIN CLK_IN VSS cparasitic c=1f
XCWTESTB TEST_B VSS cparasitic c=1f
XCWENB EN_B VSS cparasitic c=1f
XCWMUXEN1 MUX_EN1 VSS cparasitic c=1f
XCWMUXEN2 MUX_EN2 VSS cparasitic c=1f
XCWMUXDIS1 MUX_DIS1 VSS cparasitic c=1f
XCWMUXDIS2 MUX_DIS2 VSS cparasitic c=1f
XCWDETECTB DETECT_B VSS cparasitic c=1f
XCWENABLEB ENABLE_B VSS cparasitic c=1f
XCWLATCHS LATCH_S VSS cparasitic c=1f
XCWLATCHR LATCH_R VSS cparasitic c=1f
XCWRUNB RUN_B VSS cparasitic c=1f
XCWGATEDB GATED_B VSS cparasitic c=1f
XCWPHASESETB PHASE_SET_B VSS cparasitic c=1f
XCWPHASERESETB PHASE_RESET_B VSS cparasitic c=1f
XCWPHASE PHASE VSS cparasitic c=1f
XCWPHASEB PHASE_B VSS cparasitic c=1f
XCWREGONB REG_ON_B VSS cparasitic c=1f
XCWP1DOWNB1 P1_DOWN_B1 VSS cparasitic c=1f
XCWP1DOWN P1_DOWN VSS cparasitic c=1f
XCWP2DOWNB1 P2_DOWN_B1 VSS cparasitic c=1f
XCWP2DOWN P2_DOWN VSS cparasitic c=1f
XCWP1B P1_B VSS cparasitic c=1f
XCWP2B P2_B VSS cparasitic c=1f
XCWP1LOW P1_LOW VSS cparasitic c=1f
XCWP1SENSE P1_SENSE VSS cparasitic c=1f
XCWP2LOW P2_LOW VSS cparasitic c=1f
XCWP2SENSE P2_SENSE VSS cparasitic c=1f
XCWA13B A13_B VSS cparasitic c=1f
XCWA2B A2_B VSS cparasitic c=1f
XCWBCLK1 BCLK_1 VSS cparasitic c=1f
XCWBCLKB1 BCLK_B1 VSS cparasitic c=1f
.ends calboost_clockgen

.subckt calboost_clockgen_inv A Y VDD VSS wn=0.5u wp=1u
XMN Y A VSS VSS sg13_lv_nmos w=wn l=0.13u ng=1 as='wn*0.34u' ad='wn*0.34u' ps='2*(wn+0.34u)' pd='2*(wn+0.34u)'
XMP Y A VDD VDD sg13_lv_pmos w=wp l=0.13u ng=1 as='wp*0.34u' ad='wp*0.34u' ps='2*(wp+0.34u)' pd='2*(wp+0.34u)'
.ends calboost_clockgen_inv

.subckt calboost_clockgen_nand2 A B Y VDD VSS wn=0.6u wp=0.6u
XMNA Y A MID VSS sg13_lv_nmos w=wn l=0.13u ng=1 as='wn*0.34u' ad='wn*0.34u' ps='2*(wn+0.34u)' pd='2*(wn+0.34u)'
XMNB MID B VSS VSS sg13_lv_nmos w=wn l=0.13u ng=1 as='wn*0.34u' ad='wn*0.34u' ps='2*(wn+0.34u)' pd='2*(wn+0.34u)'
XMPA Y A VDD VDD sg13_lv_pmos w=wp l=0.13u ng=1 as='wp*0.34u' ad='wp*0.34u' ps='2*(wp+0.34u)' pd='2*(wp+0.34u)'
XMPB Y B VDD VDD sg13_lv_pmos w=wp l=0.13u ng=1 as='wp*0.34u' ad='wp*0.34u' ps='2*(wp+0.34u)' pd='2*(wp+0.34u)'
XCWMID MID VSS cparasitic c=0.5f
.ends calboost_clockgen_nand2

.subckt calboost_clockgen_nand3 A B C Y VDD VSS wn=0.9u wp=0.6u
XMNA Y A MID1 VSS sg13_lv_nmos w=wn l=0.13u ng=1 as='wn*0.34u' ad='wn*0.34u' ps='2*(wn+0.34u)' pd='2*(wn+0.34u)'
XMNB MID1 B MID2 VSS sg13_lv_nmos w=wn l=0.13u ng=1 as='wn*0.34u' ad='wn*0.34u' ps='2*(wn+0.34u)' pd='2*(wn+0.34u)'
XMNC MID2 C VSS VSS sg13_lv_nmos w=wn l=0.13u ng=1 as='wn*0.34u' ad='wn*0.34u' ps='2*(wn+0.34u)' pd='2*(wn+0.34u)'
XMPA Y A VDD VDD sg13_lv_pmos w=wp l=0.13u ng=1 as='wp*0.34u' ad='wp*0.34u' ps='2*(wp+0.34u)' pd='2*(wp+0.34u)'
XMPB Y B VDD VDD sg13_lv_pmos w=wp l=0.13u ng=1 as='wp*0.34u' ad='wp*0.34u' ps='2*(wp+0.34u)' pd='2*(wp+0.34u)'
XMPC Y C VDD VDD sg13_lv_pmos w=wp l=0.13u ng=1 as='wp*0.34u' ad='wp*0.34u' ps='2*(wp+0.34u)' pd='2*(wp+0.34u)'
XCWMID1 MID1 VSS cparasitic c=0.5f
XCWMID2 MID2 VSS cparasitic c=0.5f
.ends calboost_clockgen_nand3

* VDRV-level pair in, VDD level out
.subckt calboost_clockgen_shift IN IN_B Y VDD VSS
XMNA Y_B IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ wins against XMPA with only 0.8 V of gate drive
XMNB Y IN_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XMNA
XMPA Y_B Y VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak cross-coupled load
XMPB Y Y_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches XMPA
XCWYB Y_B VSS cparasitic c=1f
.ends calboost_clockgen_shift
