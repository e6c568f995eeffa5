# Booster weak at ss_cold

With 20 fF loads on the level-shifter nodes (see the note on the level-shifter undershoot), the wake bench at ss_cold and 1.08 V gave a rise time of 0.88 us and an output of 1.71 V over VDD, against limits of 1.0 us and 1.6 V. VBST settled at 1.67 V, only 77% of 2 VDD. The doubler's cross-coupled thick-oxide devices see about one VDD of gate drive, and at -40 C the NMOS threshold is near 0.85 V, so with 4 um NMOS and 6 um PMOS the doubler could not refill the flying capacitors between windows.

The NMOS were widened to 12 um and the PMOS to 16 um. The same bench then gave 0.70 us, 1.87 V and a VBST of 1.80 V (83% of 2 VDD). VBST is still short of 2 VDD at this corner, which costs switch drive. The rise time is inside the specification's 1.0 us but not inside the 0.5 us stretch row.
