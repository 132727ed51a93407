Homeward-Rail model, boost paths and line feed-forward against a copy without them
.control
pre_osdi model.osdi
.endc

* The parameters are the model's defaults, the fit at tt.
.model typical homeward_rail
.model bare homeward_rail droop_gain=0 release_gain=0 cff=0

* LOAD STEP
* 0.1 to 10 mA and back with 1 us edges, on both copies
vsupply vin 0 3.0
venable en 0 3.0
vreference vref 0 0.6
ndut vin 0 en vref vout pg typical
iload vout 0 pwl(0 0.1m 10u 0.1m 11u 10m 30u 10m 31u 0.1m)
cpg pg 0 50f
nbare vin 0 en vref vout_bare pg_bare bare
iload_bare vout_bare 0 pwl(0 0.1m 10u 0.1m 11u 10m 30u 10m 31u 0.1m)
cpg_bare pg_bare 0 50f

* LINE STEP
* VIN 2.5 to 3.3 V in 1 us at 1 mA, on both copies
vline line 0 pwl(0 2.5 50u 2.5 51u 3.3)
nline line 0 line vref vout_line pg_line typical
iline vout_line 0 1m
cpg_line pg_line 0 50f
nline_bare line 0 line vref vout_line_bare pg_line_bare bare
iline_bare vout_line_bare 0 1m
cpg_line_bare pg_line_bare 0 50f

.control
tran 5n 60u
meas tran low min v(vout) from=10u to=30u
meas tran high max v(vout) from=30u to=50u
meas tran low_bare min v(vout_bare) from=10u to=30u
meas tran high_bare max v(vout_bare) from=30u to=50u
meas tran line_high max v(vout_line) from=50u to=60u
meas tran line_high_bare max v(vout_line_bare) from=50u to=60u
let undershoot = 1.2 - low
let overshoot = high - 1.2
let undershoot_bare = 1.2 - low_bare
let overshoot_bare = high_bare - 1.2
let line_deviation = line_high - 1.2
let line_deviation_bare = line_high_bare - 1.2
echo "undershoot = $&undershoot"
echo "overshoot = $&overshoot"
echo "undershoot_bare = $&undershoot_bare"
echo "overshoot_bare = $&overshoot_bare"
echo "line_deviation = $&line_deviation"
echo "line_deviation_bare = $&line_deviation_bare"
.endc

.end
