* BENCH LOAD
* Transient loads are drawn through an hv NMOS mirror, so the load collapses as VOUT nears 0 V
* in power-down instead of pulling it below ground.
.subckt load_sink out vss set
xreference set set vss vss sg13_hv_nmos w=200u l=1u ng=20
xoutput out set vss vss sg13_hv_nmos w=200u l=1u ng=20
.ends load_sink

* BIAS PROBE
* One nb unit of the bench's own, so the bias guards read nb and no device inside a block, which
* extraction renumbers. Its drain has its own source, so the supply current figures leave it out.
.subckt bias_probe nb vss
vmeter drain vss 1.2
xunit drain nb vss vss sg13_hv_nmos w=2u l=4u
.ends bias_probe
