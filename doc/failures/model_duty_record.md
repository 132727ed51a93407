# Duty-cycle record on the model with the boost

`make records` at commit 7300e8d ran the load-step sweep at every corner, but the duty-cycle record stopped at every corner with "Timestep too small", 19 to 29 us after the first EN fall, at times from 528.6 to 539.0 us (build/records/CORNER/duty). The run is 100.5 ms long with a 20 ns print step, so ngspice takes steps of up to 2 ms in power-down.

## What we found

A copy of the tt deck run to 529.3 us showed VOUT decaying through the divider at 0.73 V, EN's state at 1e-28, and the model's power-good and release-mirror states at 1e-280 and 2e-308, down at the bottom of double precision and changing sign between steps. The same copy with `.option rshunt=1e12`, or with a maximum step of 2 us, still stopped, the second at 1.010 ms on the load mirror's bench node. With the earlier model, which had no boost, the whole record ran at every corner.

## State

Open. The likely mend is a floor on the model's power-down states, so they settle to a small level instead of decaying exponentially towards zero. The datasheet quotes the earlier model's duty-cycle figures, named as such, and no row judges the record.
