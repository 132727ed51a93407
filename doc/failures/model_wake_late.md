# Model wake-up late

The model bench runs the wake-up of benches/wakeup.sp, EN rising with 1 mA drawn, on the fitted model and on the transistors, and row model_wakeup holds the model within 20% of the transistors. With the first fit of the enable delay the model woke 0.17 to 0.65 us later than the transistors, 10 to 18% of their time, at every corner. Every figure below has the core cells extracted.

## Cause

The model holds its blocks off until its enable state passes 0.9, and the bench placed that point at the lock-out delay plus the time the bias currents took to settle within 10% of their final level. The transistors' amplifier starts to pull the pass gate down with whatever current the bias gives while it rises, long before the bias settles. At slow_hot the bias source current reaches half its level 1.24 us after EN but enters its 10% band only at 1.56 us, and the sink current's overshoot kept it outside until 1.67 us. VOUT then began to rise 0.64 us later on the model than on the transistors. The settling time was also counted from the EN edge, so the lock-out delay entered twice.

## Fix

The bench now takes the bias start-up as its mean delay, the area between the final level and the normalised current from the lock-out's output edge. A step of the bias at that time carries the same charge as the real rise, so once the bias has settled the amplifier has moved the Miller node as far on the model as on the transistors. The later of the source and sink currents sets the delay, as before. The model itself is unchanged, apart from the default of enable_tau, which is the new fit at tt.

| Corner | Transistors (us) | First fit (us) | Error | Mean delay (us) | Error |
|---|---|---|---|---|---|
| tt | 2.373 | 2.648 | 11.6% | 2.384 | 0.5% |
| slow_cold | 3.707 | 4.361 | 17.6% | 3.841 | 3.6% |
| slow_hot | 3.167 | 3.658 | 15.5% | 3.173 | 0.2% |
| fast_hot | 1.657 | 1.830 | 10.4% | 1.612 | 2.7% |

The first fit's figures at tt and slow_hot come from the bench before the change. Those at slow_cold and fast_hot come from the model's wake-up deck run again with the first fit's enable delay and every other parameter of the new fit, which the change does not move.
