Homeward-Rail model bench, amplifier and buffer
.include {{header}}
.include {{netlist}}

vsupply supply 0 {vdd}
rsupply supply vin 0.5
venable en 0 {vdd}
vreference ref 0 0.6
xbias vin 0 en enb pb nb bias

* HELD AMPLIFIER
* VOUT is held at 1.2 V and the amplifier output by vhold, at the level that gives the pass device
* its light-load source-gate voltage through the buffer. The divider follows VOUT plus vdifference,
* so the transconductance holds the divider's delay. A closed loop here lands in a wrong operating
* point at some corners. The pgood replica and the boost, at rest with ready high, load the gate.
vout vout 0 1.2
vdifference vout_held vout dc 0 ac 0
xdivider vout_held fb pgr pgf 0 divider
xea vin 0 en pb nb ref fb out ea
vhold hold 0 dc {{hold}}
vinject out hold dc 0 ac 0
vbuffer_meter vin buffer_supply 0
xbuffer buffer_supply 0 en pb out gate buffer
xpass vin gate vout pass
xpgood vin 0 en enb pb ref pgr pgf gate pg ready pgood
xboost vin 0 en pb nb vin vout gate boost

* SWING COPY
vswing fb_swing ref dc 0
xea_swing vin 0 en pb nb ref fb_swing out_swing ea
xbuffer_swing vin 0 en pb out_swing gate_swing buffer

.control
* LIGHT-LOAD LEVEL
dc vhold {{hold_low}} {{hold_high}} 0.005
let source_gate = v(vin) - v(gate)
meas dc hold_level when source_gate={{vsg_light}}
alter vhold dc = $&hold_level

op
echo "ea_rest = $&v(out)"
let buffer_shift = v(gate) - v(out)
echo "buffer_shift = $&buffer_shift"
let source_gate = v(vin) - v(gate)
echo "source_gate = $&source_gate"
let buffer_current = abs(i(vbuffer_meter))
echo "buffer_current = $&buffer_current"

* TRANSCONDUCTANCE AND OUTPUT ADMITTANCE
alter vdifference ac = 1
ac dec 10 1 1g
write amplifier_gm.raw i(vinject)
alter vdifference ac = 0
alter vinject ac = 1
ac dec 10 1 1g
write amplifier_output.raw i(vinject) v(gate) v(out)
alter vinject ac = 0

* SLEW
* Each sweep starts at the operating point, since a first step to -0.5 V does not converge.
dc vdifference 0 -0.5 -0.01
let difference = v(fb) - 0.6
let current = i(vinject)
write amplifier_sink.raw difference current
dc vdifference 0 0.5 0.01
let difference = v(fb) - 0.6
let current = i(vinject)
write amplifier_source.raw difference current

* SWING
dc vswing -0.08 0.08 0.002
let headroom = v(vin) - v(out_swing)
write amplifier_swing.raw headroom v(out_swing)
.endc

.end
