.subckt extra_cell A
XMX A A gnd VGLOB sg13_hv_nmos w=1u l=0.45u
.ends
