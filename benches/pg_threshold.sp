Homeward-Rail power-good thresholds, short ramps for mismatch

.include ../ip/bias.spice
.include ../ip/pgood.spice
.include ../ip/divider.spice

* SUPPLY
vsupply vin 0 {vdd}

* INPUTS
* VOUT rises through the rising threshold at 1 mV/us, since the comparator takes about 1.7 us to
* resolve there, and falls through the falling threshold at 3.3 mV/us, where it resolves within 0.1 us.
venable enable 0 pwl(0 0 2u 0 2.01u {vdd})
renable enable en 1k
vout vout 0 pwl(0 0 5u 0 15u 1.09 85u 1.16 90u 1.25 100u 1.25 105u 1.03 135u 0.93 140u 0.9)
xdivider vout fb pgr pgf 0 divider
vreference reference 0 0.6
rreference reference ref 10k
vgate gate 0 {vdd-0.9}
xbias vin 0 en enb pb nb bias
xpgood vin 0 en enb pb ref pgr pgf gate pg ready pgood
cpg pg 0 50f

* bias sense unit
xsense sense pb vin vin sg13_hv_pmos w=4u l=4u
vsense sense 0 1.2

.control
set noaskquit
tran 20n 140u
let half = 0.5 * vecmax(v(vin))

meas tran isense avg i(vsense) from=90u to=100u
let ibias_ua = abs(isense) * 1e6
echo "ibias_ua = $&ibias_ua"

meas tran pg_rise when v(pg)=half rise=1
meas tran pg_fall when v(pg)=half fall=1 from=100u
meas tran vout_rise find v(vout) at=pg_rise
meas tran vout_fall find v(vout) at=pg_fall
let rise_pct = vout_rise / 1.2 * 100
let fall_v = vout_fall

if ibias_ua gt 1
  echo "rise_pct = $&rise_pct"
  echo "fall_v = $&fall_v"
end
.endc

.end
