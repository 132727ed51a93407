* Homeward-Rail VIN lock-out alone
.include ../ip/uvlo.spice

* SUPPLY AND ENABLE
* The DC sweeps take VIN up and back with EN tied to VIN. The transient starts from 0 V, climbs to
* 1.85 V, pulses EN low there, climbs to vdd and pulses EN low again.
.param tclimb=1.5u tvdd={tclimb+1u} tenoff={tvdd+1.5u} tenon={tenoff+1.5u} tstop={tenon+1u}
.param tsettle={tenon-0.5u} tbefore={tenoff-0.5u}
.csparam tenoff={tenoff} tenon={tenon} tstop={tstop} tsettle={tsettle} tbefore={tbefore}
vsup supply 0 dc {vdd} pwl(0 0 1u 1.85 {tclimb} 1.85 {tvdd} {vdd})
rsup supply vin 0.5
vgate engate 0 dc 1 pwl(0 1 1.1u 1 1.11u 0 1.4u 0 1.41u 1 {tenoff} 1 {tenoff+10n} 0 {tenon} 0 {tenon+10n} 1)
ben enable 0 v = v(supply) * v(engate)
ren enable en 1k

xdut vin 0 en ena uvlo

* ENABLE GATE LOAD
* The six gates that ena drives in the macro: the bias cell's enable inverter and pb pull-up, the
* pull-ups of the amplifier output and the pass gate, and the pgood stage park. The inverter's output
* enb carries the six gates that enb drives: the start-up trickle and kick clamp, the nb pull-down,
* and the pgood sense clear and latch reset.
xload_inv_p enb ena vin vin sg13_hv_pmos w=1u l=0.5u
xload_inv_n enb ena 0 0 sg13_hv_nmos w=0.5u l=0.5u
xload_pb vin ena vin vin sg13_hv_pmos w=2u l=0.5u
xload_ea vin ena vin vin sg13_hv_pmos w=2u l=0.4u
xload_gate vin ena vin vin sg13_hv_pmos w=4u l=0.4u
xload_park vin ena vin vin sg13_hv_pmos w=0.5u l=0.5u
xload_trickle vin enb vin vin sg13_hv_pmos w=0.3u l=60u
xload_kickoff 0 enb 0 0 sg13_hv_nmos w=0.5u l=0.5u
xload_nb 0 enb 0 0 sg13_hv_nmos w=1u l=0.5u
xload_clear 0 enb 0 0 sg13_hv_nmos w=0.5u l=0.5u
xload_latch_p vin enb vin vin sg13_hv_pmos w=1u l=0.5u
xload_latch_n 0 enb 0 0 sg13_hv_nmos w=0.5u l=0.5u
* Estimate: enb runs 250 um on Metal2 from the bias cell to pgood.
cenb enb 0 25f

.control

* DC START-UP
* With VIN and EN at vdd the operating point has to find ena high on its own.
op
let dc_ena_ratio = v(ena) / v(vin)
echo "dc_ena_ratio = $&dc_ena_ratio"
set dc_ratio = $&dc_ena_ratio

* THRESHOLDS
* ena counts as high above half of VIN. The rising threshold is the lowest VIN of the upward sweep
* with ena high, the falling threshold the lowest of the downward sweep. Below 1.2 V no device in the
* lock-out conducts and a sweep follows whatever state the solver's gmin sets, so the sweeps run from
* 1.2 to 2.8 V and back; the transient below starts from 0 V and reads every VIN above 0.5 V.
dc vsup 1.2 2.8 0.004
let high = v(ena) gt 0.5 * v(vin)
let lowest = vecmin(v(vin) * high + 10 * (1 - high))
set vrise = $&lowest
dc vsup 2.8 1.2 -0.004
let high = v(ena) gt 0.5 * v(vin)
let lowest = vecmin(v(vin) * high + 10 * (1 - high))
set vfall = $&lowest

* EN PULSES
* Every node starts at 0 V, as it does when VIN has been off. A high below the DC threshold, such as
* during the pulse at 1.85 V, becomes the rising threshold.
tran 50n $&tstop uic
let high = (v(ena) gt 0.5 * v(vin)) * (v(vin) gt 0.5)
let vin_high = v(vin) * high + 10 * (1 - high)
let vin_lowest_high = vecmin(vin_high)
let rise_v = $vrise
if vin_lowest_high lt rise_v
  let rise_v = vin_lowest_high
end
let fall_v = $vfall
let hysteresis_v = rise_v - fall_v

meas tran ioff avg i(vsup) from=$&tsettle to=$&tenon
meas tran ion avg i(vsup) from=$&tbefore to=$&tenoff
let off_na = abs(ioff) * 1e9
let on_ua = abs(ion) * 1e6
meas tran vin_pulse avg v(vin) from=$&tbefore to=$&tenoff
let en_90 = 0.9 * vin_pulse
let en_50 = 0.5 * vin_pulse
meas tran t_en_fall when v(en)=en_90 fall=1 from=$&tenoff
meas tran t_ena_fall when v(ena)=en_50 fall=1 from=$&tenoff
meas tran t_en_rise when v(en)=en_50 rise=1 from=$&tenon
meas tran t_ena_rise when v(ena)=en_50 rise=1 from=$&tenon
let fall_delay_ns = (t_ena_fall - t_en_fall) * 1e9
let rise_delay_us = (t_ena_rise - t_en_rise) * 1e6

echo "on_ua = $&on_ua"
if $dc_ratio gt 0.9
  if rise_v lt 5
    echo "rise_v = $&rise_v"
  end
  if fall_v lt 5
    echo "fall_v = $&fall_v"
    if rise_v lt 5
      echo "hysteresis_v = $&hysteresis_v"
    end
  end
  echo "off_na = $&off_na"
  echo "fall_delay_ns = $&fall_delay_ns"
  echo "rise_delay_us = $&rise_delay_us"
end
.endc

.end
