# Detector: step delay at the 50 ns budget at ss_cold

With a 1 uA bias (a 2 uA tail and 1 uA in the second stage), the delay from VOUT crossing 2.5 V to PG on a 2.4 to 2.6 V step was 37 ns at ss_cold without mismatch and 50.0 ns in the worst of 30 mismatch samples. At that corner the resistor bias falls to about half its typical current, and a sample whose threshold sits high sees less overdrive, so o1 slews more slowly.

The bias resistor was halved to 0.4 MOhm, which doubles every current. The worst of 30 samples at ss_cold is now 33 ns. Below the threshold, the comparator and bias draw 6.8 uA at 1.2 V and 27 C (about 9 uA once tripped), which is within the 15 uA allowance.
