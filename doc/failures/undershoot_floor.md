# Undershoot above its budget

The plan budgeted under 50 mV of undershoot at typical for the 0.1 to 10 mA step. The circuit gives 87 to 97 mV over the corners, which meets the specification's 150 mV but not the budget.

The lowest point comes 0.1 to 0.2 us into the ramp, while the pass still carries only about 0.135 mA and its gm is near 4 mS. In that time only the coupling through Cc moves the gate, so the amplifier's bandwidth hardly matters. Adding 35 uA of bleed cut the undershoot to 79 mV at a cost the quiescent budget cannot carry, and reaching 50 mV would need a unity gain near 1.5 MHz, which the zero-load margin does not allow. We keep the design and record the budget line as missed.
