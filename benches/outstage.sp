Homeward-Rail output stage: divider, bleed and output capacitor
.include ../ip/divider.spice
.include ../ip/bleed.spice
.include ../ip/cout.spice

* OUTPUT NODE
* VOUT is forced through 1 Ohm, about the pass device's output resistance at full load.
vforce force 0 dc 1.2 ac 1
rforce force vout 1

* BLEED BIAS
vsupply supply 0 {vdd}
ibias supply nb 2u
xnbunit nb nb 0 0 sg13_hv_nmos w=2u l=4u ng=1

* BLOCKS
vdivider_meter vout divider_top 0
xdivider divider_top fb pgr pgf 0 divider
vbleed_meter vout bleed_drain 0
xbleed bleed_drain 0 nb bleed
vcout_meter vout cout_plate 0
xcout cout_plate 0 cout

* TAP LOADS
* Error-amplifier input with routing on fb, comparator inputs on pgr and pgf.
cfb fb 0 0.2p
cpgr pgr 0 50f
cpgf pgf 0 50f

.control
* OPERATING POINT AT 1.2 V
op
let ratio_fb = v(fb) / v(vout)
let ratio_pgr = v(pgr) / v(vout)
let ratio_pgf = v(pgf) / v(vout)
let idiv_ua = abs(i(vdivider_meter)) * 1e6
let ibleed_ua = abs(i(vbleed_meter)) * 1e6
echo "ratio_fb = $&ratio_fb"
echo "ratio_pgr = $&ratio_pgr"
echo "ratio_pgf = $&ratio_pgf"
echo "idiv_ua = $&idiv_ua"
echo "ibleed_ua = $&ibleed_ua"

* BLEED AT 0.3 V
alter vforce dc = 0.3
op
let ibleed_low_ua = abs(i(vbleed_meter)) * 1e6
echo "ibleed_low_ua = $&ibleed_low_ua"

* OUTPUT CAPACITANCE
alter vforce dc = 1.2
ac lin 1 1meg 1meg
let cout_pf = abs(imag(i(vcout_meter) / v(cout_plate))) / (2 * pi * 1e6) * 1e12
echo "cout_pf = $&cout_pf"
.endc

.end
