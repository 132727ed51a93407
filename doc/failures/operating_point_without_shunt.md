# Operating point without the node shunt

Every bench of the whole macro carried `.option rshunt=1e12`, a 1 TOhm shunt on each node. Without it a stability bench failed its operating point with NaN at the lock-out's mirror_source and detect_source, and the dcreg bench reached its operating point only through ngspice's transient fallback. An integrator's testbench has no such option, so the macro must converge without it.

## Cause

The two PMOS devices of the lock-out's current mirror had their n-wells on VIN and their sources on 300 kOhm degeneration resistors. While the solver stepped gmin, it drove the sources above VIN, which forward-biased the source junctions, and the iteration diverged. A shunt on either source node, or on any other group of lock-out nodes, changed the solver's path enough to avoid it.

We swept the stb and dcreg decks that signoff writes, with the extracted core, the shunt removed and the stability bench's nodeset removed too, with plain ngspice over the four corners at 2.5 and 3.3 V and loads of 0, 0.1, 1, 5 and 10 mA (40 stb points and 8 dcreg points). Before the fix, the stb deck at fast_hot, 2.5 V and 5 mA failed gmin and source stepping, and the transient fallback returned a wrong operating point with VOUT at 2.485 V. The dcreg deck at fast_hot and 2.5 V also needed the transient fallback.

## Fix

Each mirror device now sits in its own n-well tied to its source, so no source junction can be forward-biased and the two devices have no body effect between them.

| Run, no shunt | Before | After |
|---|---|---|
| stb deck without nodeset, 40 points | 1 wrong operating point (fast_hot, 2.5 V, 5 mA) | 1 failed operating point (fast_hot, 2.5 V, 0 mA), reported as an error |
| stb deck with its nodeset at regulation, 40 points | not run | all converge through gmin stepping |
| dcreg deck, 8 points | 1 through the transient fallback | all converge through gmin stepping |
| dcreg with 20 mismatch samples a corner, 88 runs | 1 through the transient fallback, with the shunt | 4 through the transient fallback, every value within the rows |

The last row comes from `signoff sim signoff/homeward_rail.toml dcreg -j 2` with and without the change. The lock-out rows still hold (`signoff sim signoff/homeward_rail.toml uvlo -j 2`, schematic): the rising threshold reads at most 2.405 V (mean + 3 sigma at slow_hot), the falling threshold at least 1.964 V, the hysteresis at least 0.117 V and the EN-rise delay at most 0.180 us.

## The boost block

Once the boost block joined the macro, the dcreg deck without the shunt failed again at tt and 3.3 V, where gmin stepping, source stepping and the transient fallback all failed (`signoff sim signoff/homeward_rail.toml dcreg -j 2`, the other 87 runs converged). A 1 TOhm shunt on any one group of the boost's internal nodes, the shunt on every node, or a nodeset of VOUT at 1.2 V with the pgood latch released each let that run converge. No node of the boost floats at DC, so the failure lies in the solver's path through a circuit with several self-biased and latching stages, not in one node we could mend.

## State

The mirror wells stay, since they remove the NaN. The dcreg, stb and psr benches include the node shunt again. With it and the wells, all 88 dcreg runs (four corners, two supplies, 20 mismatch samples a corner) reached their operating point by gmin stepping, with no transient fallback, where one run had needed it before (same command, with the boost in and before the two-path feed-forward). In the CI run of commit 07fb0ee, with the feed-forward in, one sample (slow_cold, sample 15) needed the fallback again, with VOUT inside the rows, so F3 is mended only in part. The stability bench also keeps its nodeset at regulation with the pgood latch released. The datasheet's usage section names the shunt as the option an integrator's testbench must set.
