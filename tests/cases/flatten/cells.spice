* the cells of the bench
.subckt leaf P Q R S w=1u
XMP P Q inner S sg13_lv_pmos w={w} l=0.13u
XMN inner Q R 0 sg13_lv_nmos w={w} l=0.13u
.ends
