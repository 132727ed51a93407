* Homeward-Rail loop stability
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
xdut vin 0 en vref vout pg fb fbin vout homeward_rail_loop
xprobe xdut.nb 0 bias_probe
cpg pg 0 50f
cdomain vout 0 {cdomain}
iload vout 0 {iload}

* LOOP BREAK
* DC-closed and AC-open, with the injection on the amplifier side.
lbreak fb fbin 1g
cbreak fbin injection 1g
vinjection injection 0 dc 0 ac 1

* AMPLIFIER INPUT ON THE DIVIDER SIDE
* An idle copy of the amplifier, with its own bias, loads fb as the real input does behind the break.
xbias_replica vin 0 en enb_replica pb_replica nb_replica bias
xea_replica vin 0 en pb_replica nb_replica vref fb out_replica ea

.include shunt.inc

* The nodeset starts the first operating point at regulation, with rise a diode drop under VIN in
* both amplifiers. Without it one mismatch sample at a crossed corner failed every gmin and source
* step with no load, and without the rise terms one sample at tt with the extracted amplifier did.
* The pgood latch holds at DC either way, so it starts released, as after every wake-up. Started
* low, the first operating point at slow_hot and 0.1 mA went to VOUT at VIN.
.nodeset v(vout)=1.2 v(fb)=0.6 v(fbin)=0.6 v(xdut.ready)={vdd}
+ v(xdut.xcore.xea.rise)={vdd-0.7} v(xea_replica.rise)={vdd-0.7}

.control
op
let ibias_ua = abs(i(v.xprobe.vmeter)) * 1e6
let vout_op = v(vout)
echo "ibias_ua = $&ibias_ua"
echo "vout_op_v = $&vout_op"
let ready_op = v(xdut.ready)
echo "ready_op_v = $&ready_op"
* The sweep starts a decade below the first pole, near 1 Hz, so the post sees the loop's sign.
* A start at 10 mHz lost its pivots in the sparse solver at slow_cold with the extracted amplifier
* and read a flat 0 dB above 100 Hz.
if ibias_ua gt 1
  ac dec 50 0.1 1g
  write stb.raw v(fb) v(fbin)
end
.endc

.end
