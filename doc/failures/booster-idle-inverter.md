# Booster idle inverter wired backwards

The first version of the booster's idle precharge had its local inverter instanced with input and output swapped, so it drove the DETECT_ON net from the new IDLE node instead of the other way round. DETECT_ON then had two drivers. In the wake run at ff_hot and 1.08 V (schematic core, wake deck run directly in ngspice) the settled supply power rose from 0.118 to 0.177 mW and VBST fell from 1.91 to 1.82 V, and VBST sat at 0.74 V before enable instead of at VDD.

The instance now reads `XIIDLE ENABLE IDLE VDD VSS calboost_booster_inv`, input first, as the other inverters of the project do. The same run then gave 0.122 mW, a settled VBST of 1.91 V, and 1.07 V on VBST before enable.
