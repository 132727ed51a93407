# Miller resistor body on the global ground

The first Miller network tied the rppd body to the global node 0, because its ports were only the amplifier output and VOUT. That works in simulation but matches no layout, where the body is the core's substrate tie.

We added vss as a third port of the miller block, and the core connects it to its own vss.
