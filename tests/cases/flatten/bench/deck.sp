flatten test deck
* a comment line
.include ../netlist/top.spice
.inc "lib/extra.spice"
.global VGLOB
.param vdd=1.2
VDD vdd 0 {vdd}
XDUT vdd 0 in
+ out top gain=2   $ the instance goes on over a continuation line
XE out extra_cell ; a second inline comment
MN1 out in 0 0 nmos_ideal w=1u l=1u
.model nmos_ideal nmos level=1
.tran 1n 10n
.control
XBOGUS a b nosuch
.endc
.end
XAFTER a b nosuch
