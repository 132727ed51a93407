Homeward-Rail model, power-good thresholds with VOUT forced up and down
.control
pre_osdi model.osdi
.endc

* The parameters are the model's defaults, the fit at tt.
.model typical homeward_rail

vsupply vin 0 3.0
venable en 0 3.0
vreference vref 0 0.6
ndut vin 0 en vref vout pg typical
vforce vout 0 pwl(0 0.9 20u 1.2 40u 0.9)
cpg pg 0 50f

.control
tran 10n 40u
meas tran pg_rise_v find v(vout) when v(pg)=1.5 rise=1
meas tran pg_fall_v find v(vout) when v(pg)=1.5 fall=1
echo "pg_rise_v = $&pg_rise_v"
echo "pg_fall_v = $&pg_fall_v"
.endc

.end
