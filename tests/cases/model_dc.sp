Homeward-Rail model, operating points with EN high and low
.control
pre_osdi model.osdi
.endc

* The parameters are the model's defaults, the fit at tt.
.model typical homeward_rail

vsupply vin 0 3.0
venable en 0 3.0
vreference vref 0 0.6
ndut vin 0 en vref vout pg typical
rload vout 0 1.2k
cpg pg 0 50f

.control
op
let iin_on = -i(vsupply)
echo "vout_on = $&v(vout)"
echo "pg_on = $&v(pg)"
echo "iin_on = $&iin_on"
alter venable dc = 0
op
let iin_off = -i(vsupply)
echo "vout_off = $&v(vout)"
echo "pg_off = $&v(pg)"
echo "iin_off = $&iin_off"
.endc

.end
