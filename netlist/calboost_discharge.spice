* calboost_discharge: cascoded discharge of the output and of pump node 2

.subckt calboost_discharge VSS VOUT N2 DISCHARGE VDD
XMCASC VOUT VDD MID VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ gate at VDD, so no oxide sees more than VOUT - VDD
XMSW MID DISCHARGE VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 10 pF below 0.1 V well inside 1 us

* The switch wells follow the higher terminal, so node 2 keeps its charge after disable. It would then
* start the next wake near 2 VDD and push S3's auxiliary gate past the oxide limit. Node 1 is left
* alone: pulled low, it drags G1 down through S1's auxiliary device, and S1 then feeds the stack from VDD.
XMCASC2 N2 VDD MID2 VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ same stack as the output
XMSW2 MID2 DISCHARGE VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
.ends calboost_discharge
