# Power-good hold released too late

With the first replica sink of 0.5 uA, the hold of finding R4 released only once the pass carried 19 uA. At slow_cold the pass carries about 28 uA at zero load, so little margin was left before the hold would never release.

We halved the sink to about 0.25 uA. The hold now releases at 8 to 13 uA of pass current over the corners (bench pgood, trip_ua).
