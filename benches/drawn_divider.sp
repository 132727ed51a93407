Homeward-Rail divider ratio and string resistance
.include ../ip/divider.spice

* SUPPLY
* The loop holds VOUT at 1.2 V; the taps only drive gates, so they carry no load here.
vout vout 0 1.2

xdut vout fb pgr pgf 0 divider

.control
op
let fb_ratio = v(fb) / v(vout)
let pgr_ratio = v(pgr) / v(vout)
let pgf_ratio = v(pgf) / v(vout)
let string_kohm = v(vout) / abs(i(vout)) / 1e3
echo "fb_ratio = $&fb_ratio"
echo "pgr_ratio = $&pgr_ratio"
echo "pgf_ratio = $&pgf_ratio"
echo "string_kohm = $&string_kohm"
.endc

.end
