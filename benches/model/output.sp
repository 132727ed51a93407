Homeward-Rail model bench, divider, bleed and output capacitance
.include {{header}}
.include {{netlist}}

vsupply vin 0 {vdd}
venable en 0 {vdd}
xbias vin 0 en enb pb nb bias

* OUTPUT NODE
vforce force 0 dc 1.2 ac 1
vdivider_meter force divider_top 0
xdivider divider_top fb pgr pgf 0 divider
vbleed_meter force bleed_drain 0
xbleed bleed_drain 0 nb bleed
vcout_meter force cout_plate 0
xcout cout_plate 0 cout

.control
op
let ratio_fb = v(fb) / 1.2
let ratio_rise = v(pgr) / 1.2
let ratio_fall = v(pgf) / 1.2
echo "ratio_fb = $&ratio_fb"
echo "ratio_rise = $&ratio_rise"
echo "ratio_fall = $&ratio_fall"
let r_divider = 1.2 / abs(i(vdivider_meter))
let ibleed = abs(i(vbleed_meter))
echo "r_divider = $&r_divider"
echo "ibleed = $&ibleed"

* CAPACITANCE AT 1 MHZ
ac lin 1 1meg 1meg
let c_others = imag(i(vdivider_meter) + i(vbleed_meter) + i(vcout_meter)) / (2 * pi * 1e6)
let c_others = abs(c_others)
echo "c_others = $&c_others"

* BLEED NEAR ITS KNEE
alter vforce dc = 0.3
op
let ibleed_low = abs(i(vbleed_meter))
echo "ibleed_low = $&ibleed_low"
.endc

.end
