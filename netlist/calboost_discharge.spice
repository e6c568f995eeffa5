* calboost_discharge: cascoded output discharge

.subckt calboost_discharge VSS VOUT DISCHARGE VDD
XMCASC VOUT VDD MID VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ gate at VDD, so no oxide sees more than VOUT - VDD
XMSW MID DISCHARGE VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 10 pF below 0.1 V well inside 1 us
XCWMID MID VSS cparasitic c=1f
.ends calboost_discharge
