* BENCH LOAD
* Transient loads are drawn through an hv NMOS mirror, so the load collapses as VOUT nears 0 V
* in power-down instead of pulling it below ground.
.subckt load_sink out vss set
xreference set set vss vss sg13_hv_nmos w=200u l=1u ng=20
xoutput out set vss vss sg13_hv_nmos w=200u l=1u ng=20
.ends load_sink
