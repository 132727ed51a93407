# Operating points lost in two crossed-corner samples

`make crossings` at commit 7631e92 left two mismatch samples without a figure. Both stopped in an operating point, after every gmin and source step and the transient fallback had failed.

- The ea bench at fast_hot_low_vin, sample 19, failed at the first point of its coarse swing sweep, with the input difference at -40 mV. There out sits at its low rail and the pass device of the swing copy is fully on. The sweep now runs from +40 mV down, starting with out at VIN and the pass device off, and the measure takes the falling crossing. All 20 samples then ran, and the headroom at that corner read 0.3272 V as before.
- The stb bench at fast_cold_high_rc, sample 4, at 0 mA, failed in its first operating point. A nodeset of VOUT at 1.2 V and fb and fbin at 0.6 V now starts it at regulation. All 10 samples then ran, and the CI table of every stb row stayed the same.

`make crossings` at commit f62bb93 ran every sample at every crossed corner.
