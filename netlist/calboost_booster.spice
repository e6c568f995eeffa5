* calboost_booster: clock doubler and boosted window drivers

.subckt calboost_booster VDD VSS BCLK BCLK_B ENABLE A13 A2 FB13 FB2 FB13_DONE FB2_DONE
* latched doubler on its own complementary clock
XCFLYA FLYA BCLK cap_cmim w=44.7u l=44.7u $ 3 pF, since 1.5 pF drooped 0.13 V a half period and that came off the NMOS's gate drive
XCFLYB FLYB BCLK_B cap_cmim w=44.7u l=44.7u $ 3 pF, matches FLYA
XMNA FLYA FLYB VDD VSS sg13_hv_nmos w=24u l=0.45u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u $ ends each refill below threshold at ss_cold, where doubling the width lifts the low flying level about 80 mV through the body effect
XMNB FLYB FLYA VDD VSS sg13_hv_nmos w=24u l=0.45u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u $ matches XMNA
XMPA FLYA FLYB VBST VBST sg13_hv_pmos w=16u l=0.4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ passes the high flying node to VBST, wide for the same reason
XMPB FLYB FLYA VBST VBST sg13_hv_pmos w=16u l=0.4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ matches XMPA
XCWFA FLYA VSS cparasitic c=7f $ from the 45 um plate to the latch
XCWFB FLYB VSS cparasitic c=7f $ from the 45 um plate to the latch

* Idle precharge. VBST and both flying nodes sit at VDD while disabled, so the first window already
* swings a full VDD and the doubler latches in its first cycle.
XIIDLE ENABLE IDLE VDD VSS calboost_booster_inv
XDRVPRE VDD VSS VBST IDLE PRECHARGE_B PRECHARGE_DONE calboost_booster_driver
XMPV VBST PRECHARGE_B VDD VBST sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 pF in well under 1 us of idle
XMPFA FLYA PRECHARGE_B VDD VBST sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ flying node A
XMPFB FLYB PRECHARGE_B VDD VBST sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ flying node B
XCWIDLE IDLE VSS cparasitic c=1f
XCWPRE PRECHARGE_B VSS cparasitic c=4f $ gate line past both flying capacitors
XCWPRED PRECHARGE_DONE VSS cparasitic c=1f $ unused output, its stub only
XCRES VBST VSS cap_cmim w=36.5u l=36.5u $ 2 pF reservoir, keeps the ripple under 0.1 V
XCWB VBST VSS cparasitic c=20f $ VBST rail

* Clamp. It stays in place while the pump runs, so a weakened doubler cannot leave VBST below VDD
* less a threshold. At ss_cold that threshold is 0.72 V, and 0.90 V with VBST at 0.94 V through the
* body effect, so the clamp is a floor near 0.3 V rather than a hold at VDD. It is off once VBST passes
* VDD, so it never discharges VBST.
XMCL VDD VDD VBST VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=0.76p ad=1.36p ps=4.76u pd=9.36u $ small, the drivers draw about 10 uA on average

* window 13 driver
XDRV13 VDD VSS VBST A13 FB13 FB13_DONE calboost_booster_driver
* window 2 driver
XDRV2 VDD VSS VBST A2 FB2 FB2_DONE calboost_booster_driver
.ends calboost_booster

* Level shifter to 0..VBST, low while WINDOW is high, with a VDD-domain DONE that is high once FB is back near VBST.
.subckt calboost_booster_driver VDD VSS VBST WINDOW FB DONE
XMINVP WINDOW_B WINDOW VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ local complement
XMINVN WINDOW_B WINDOW VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCWWB WINDOW_B VSS cparasitic c=2f

* cross-coupled level shifter
XMLN1 SHIFT WINDOW VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ only 1.08 V of drive at ss_cold, so wide against the latch
XMLN2 SHIFT_B WINDOW_B VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ matches XMLN1
XMLP1 SHIFT SHIFT_B VBST VBST sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, so the NMOS wins the flip
XMLP2 SHIFT_B SHIFT VBST VBST sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches XMLP1

* The input edge couples through the NMOS overlap into whichever latch node is floating as its NMOS turns
* off, and took it 0.47 V below ground, 2.9 V under VBST at the other PMOS. The load roughly halves that.
XCSH SHIFT VSS cap_cmim w=2.58u l=2.58u $ 10 fF, more would load VBST
XCSHB SHIFT_B VSS cap_cmim w=2.58u l=2.58u $ 10 fF
XCWSH SHIFT VSS cparasitic c=2f
XCWSHB SHIFT_B VSS cparasitic c=2f

* output stage on VBST
XMOP FB SHIFT_B VBST VBST sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ lifts two bootstrap capacitors in about 1 ns
XMON FB SHIFT_B VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ opens the windows in about 1 ns
XCWF FB VSS cparasitic c=15f $ route to the switch cells

* FB back high: SENSE falls once FB is within |Vtp| of VBST
XMSP SENSE FB VBST VBST sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ beats XMSN while FB is low
XMSN SENSE WINDOW_B VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-down, off during the window so it draws no static current
XMDP DONE_RAW SENSE VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ thick oxide, SENSE swings to VBST
XMDN DONE_RAW SENSE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB1P DONE_B DONE_RAW VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMB1N DONE_B DONE_RAW VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB2P DONE DONE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the clock generator
XMB2N DONE DONE_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCWSENSE SENSE VSS cparasitic c=1f
XCWDRAW DONE_RAW VSS cparasitic c=1f
XCWDB DONE_B VSS cparasitic c=1f
.ends calboost_booster_driver

.subckt calboost_booster_inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends calboost_booster_inv
