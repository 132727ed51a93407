# Power-good rising threshold read high

The pgood bench first read the rising threshold at 94.1% of 1.2 V. VOUT was ramped at about 3 mV/us, and the comparator's 0.36 us delay added to the threshold.

The bench now crosses each threshold at about 0.35 mV/us, and reads 93.6 to 93.8% over the corners. The cross-coupled load is 1.1 times the diode width, and bringing it toward 1.0 is the lever if the rising threshold must come down further.
