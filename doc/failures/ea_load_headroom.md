# Amplifier loads near triode

The first cascode bias left only 0.25 V across the PMOS loads of the amplifier, while they need about 0.29 V to stay saturated. Gain and offset would both have suffered at slow_cold.

We widened the PMOS cascodes to 16 um and lengthened their bias diode to 12 um. The loads now keep 0.36 to 0.42 V at every corner.
