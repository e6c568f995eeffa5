* two levels of hierarchy
.subckt top VDD VSS IN OUT params: gain=1
XPUMP VDD VSS IN OUT pump
XS1 IN OUT GATE VSS leaf w={2*gain}
.ends top

.subckt pump VDD VSS A B
XM1 B Gate A VDD sg13_hv_pmos w=2u l=0.4u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pass device
XC1 gate A cap_cmim w=10u l=10u
XL VDD VSS A gate leaf
.ends

* replaced by the cells file, which is read first
.subckt leaf D G S B
XM1 D G S B sg13_lv_nmos w=1u l=0.13u
.ends
