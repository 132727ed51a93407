* Homeward-Rail quiescent current by block
.include ../ip/homeward_rail.spice
.include fixture.inc

.param iload=0

* SUPPLIES AND INPUTS
vsup supply 0 {vdd}
rsup supply vin 0.5
ven enable 0 {vdd}
ren enable en 1k
vref reference 0 0.6
rref reference vref 1k

* MACRO AND LOAD
xdut vin 0 en vref vout pg homeward_rail
xprobe xdut.xloop.nb 0 bias_probe
cpg pg 0 50f
iset 0 set {iload}
xload vout 0 set load_sink

.control
* SHARES AT THE OPERATING POINT
* Device names are the schematic's, so once the core is drawn this bench runs with --schematic.
op
let bias_ua = (abs(@n.xdut.xloop.xcore.xbias.xmp1.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xcore.xbias.xmp2.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xcore.xbias.xms1.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xcore.xbias.xmi1.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xcore.xbias.xmpu.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xcore.xbias.xms7.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xcore.xbias.xms8.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xcore.xbias.xms9.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xcore.xbias.xms10.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xcore.xbias.xms11.nsg13_hv_pmos[ids])) * 1e6
let ea_ua = (abs(@n.xdut.xloop.xcore.xea.xtail.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xcore.xea.xload1.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xcore.xea.xload2.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xcore.xea.xbiasp.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xcore.xea.xbiasn_source.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xcore.xea.xoff.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xcore.xea.xrise_diode.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xcore.xea.xpush.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xcore.xea.xidle_up.nsg13_hv_pmos[ids])) * 1e6
let buffer_ua = (abs(@n.xdut.xloop.xcore.xbuffer.xsource.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xcore.xbuffer.xoff.nsg13_hv_pmos[ids])) * 1e6
let bleed_op_ua = abs(@n.xdut.xloop.xbleed.xsink.nsg13_hv_nmos[ids]) * 1e6
let uvlo_ua = (abs(@n.xdut.xloop.xuvlo.xtop_diode.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xuvlo.xmirror_diode.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xuvlo.xmirror_out.nsg13_hv_pmos[ids])) * 1e6
let boost_ua = (abs(@n.xdut.xloop.xboost.xreplica_source.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xboost.xdroop_diode.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xboost.xdroop_limit.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xboost.xrelease_keep.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xboost.xlimit_top.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xboost.xrelease_input.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xboost.xrelease_output.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xboost.xready_p.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xboost.xenable_p.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xboost.xrelease_hold.nsg13_hv_pmos[ids]) + abs(@n.xdut.xloop.xboost.xarm_charge.nsg13_hv_pmos[ids])) * 1e6
let ibias_ua = abs(i(v.xprobe.vmeter)) * 1e6
let total_op_ua = abs(i(vsup)) * 1e6
let divider_pgood_ua = total_op_ua - bias_ua - ea_ua - buffer_ua - bleed_op_ua - uvlo_ua - boost_ua
echo "ibias_ua = $&ibias_ua"
echo "bias_ua = $&bias_ua"
echo "ea_ua = $&ea_ua"
echo "buffer_ua = $&buffer_ua"
echo "bleed_op_ua = $&bleed_op_ua"
echo "uvlo_ua = $&uvlo_ua"
echo "boost_ua = $&boost_ua"
echo "divider_pgood_ua = $&divider_pgood_ua"
echo "total_op_ua = $&total_op_ua"
.endc

.end
