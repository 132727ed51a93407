# Model VOUT 8 mV low at rest

The first model held VOUT at 1.1917 V before the load step at tt, where the transistors hold 1.1999 V (model bench at tt, core cells extracted). The enable gate is a tanh of the enable state about 0.9, and with a spread of 0.03 it reached only 0.9987 with EN high. The remaining 0.13% of the 10 kOhm power-down pull-up on the amplifier output drew 0.15 uA towards VIN, which the amplifier's 36 uS could only hold with 4 mV of error at fb.

We narrowed the spread to 0.01, which leaves about 2e-9 of the pull-up. The model then rests at 1.2000 V.
