* Homeward-Rail boost loop stability
.include ../ip/homeward_rail.spice
.include fixture.inc

.param iload=0 cdomain=0

* SUPPLIES AND INPUTS
vsup supply 0 {vdd}
rsup supply vin 0.5
ven enable 0 {vdd}
ren enable en 1k
vref reference 0 0.6
rref reference vref 1k

* LOOP AND LOAD
* The main loop stays closed through fb, and the boost loop is opened on sense.
xdut vin 0 en vref vout pg fb fb sense homeward_rail_loop
xprobe xdut.nb 0 bias_probe
cpg pg 0 50f
cdomain vout 0 {cdomain}
iload vout 0 {iload}

* LOOP BREAK
* DC-closed and AC-open, with the injection on the boost side.
lbreak vout sense 1g
cbreak sense injection 1g
vinjection injection 0 dc 0 ac 1

* BOOST INPUT ON THE OUTPUT SIDE
* An idle copy of the boost, with its own bias and its outputs held off by ready, loads vout as the
* real coupling capacitor does behind the break.
xbias_replica vin 0 en enb_replica pb_replica nb_replica bias
xboost_replica vin 0 en pb_replica nb_replica 0 vout gate_replica boost
vgate_replica gate_replica 0 {vdd-0.6}

.include shunt.inc

* The pgood latch holds at DC either way. The nodeset starts it released, as after every wake-up,
* and VOUT at regulation.
.nodeset v(vout)=1.2 v(fb)=0.6 v(sense)=1.2 v(xdut.ready)={vdd}

.control
op
let ibias_ua = abs(i(v.xprobe.vmeter)) * 1e6
let vout_op = v(vout)
echo "ibias_ua = $&ibias_ua"
echo "vout_op_v = $&vout_op"
let ready_op = v(xdut.ready)
echo "ready_op_v = $&ready_op"
* The boost loop has no gain at DC, so the sweep starts well under its lower crossing.
if ibias_ua gt 1
  ac dec 50 0.1 1g
  write stb_boost.raw v(vout) v(sense)
end
.endc

.end
