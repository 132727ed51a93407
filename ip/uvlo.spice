.subckt uvlo vin vss en ena

* STRING
* VIN trips at two diode drops plus the string current times the string resistance. The comparator
* fixes that current where the drop across xbottom equals the density step between xsense and
* xdiode. The diodes fall with temperature and the density step rises with it.
xtop_diode top top vin vin sg13_hv_pmos w=5u l=4u               ; about 0.85 V at 0.7 uA
xtop_pullup top en vin vin sg13_hv_pmos w=0.5u l=0.5u           ; holds top at VIN in power-down
xswitch top enb string vin sg13_hv_pmos w=20u l=0.5u            ; under 2 kOhm at slow_cold; a 4 um switch moved the fall threshold by 30 mV
xupper1 string upper1 vss rppd w=0.5u l=375u                    ; 195 kOhm, sets the falling threshold above 1.80 V at ff, -20 C and wcs
xupper2 upper1 upper2 vss rppd w=0.5u l=375u                    ; 195 kOhm
xupper3 upper2 upper3 vss rppd w=0.5u l=375u                    ; 195 kOhm
xupper4 upper3 hysteresis vss rppd w=0.5u l=375u                ; 195 kOhm
xhysteresis1 hysteresis middle vss rppd w=0.5u l=196u           ; 102 kOhm, keeps the rising threshold under 2.45 V at slow_hot
xhysteresis2 middle tap vss rppd w=0.5u l=196u                  ; 102 kOhm
xshort hysteresis good tap vss sg13_hv_nmos w=2u l=0.5u         ; under 10 kOhm against 204 kOhm
xbottom tap base vss rppd w=0.5u l=222u                         ; 115 kOhm carries the density step
xdiode base base vss vss sg13_hv_nmos w=128u l=4u ng=8          ; 30 nA/sq at the trip, near weak inversion
xbase_clear base enb vss vss sg13_hv_nmos w=1u l=0.5u           ; empties the diode node in power-down, which alone leaks for microseconds
xkick_upper hysteresis string cap_cmim w=11.4u l=11.4u          ; 195 fF lands hysteresis about a third of the way up at EN rise, below its final value

* COMPARATOR
* xsense reads tap and xreference reads base. xsense runs at 8 times the density of xdiode, so it
* overtakes the mirrored reference once the drop across xbottom passes the density step.
xreference mirror base vss vss sg13_hv_nmos w=64u l=4u ng=4     ; half of xdiode, for the current that slews detect at small overdrive
xmirror_pullup mirror en vin vin sg13_hv_pmos w=0.5u l=0.5u     ; mirror off in power-down
* Each mirror device sits in its own n-well tied to its source. With the wells on VIN, the solver
* forward-biased the source junctions while it stepped gmin, and an operating point without a node
* shunt failed with NaN on both sources.
xmirror_diode mirror mirror mirror_source mirror_source sg13_hv_pmos w=2u l=2u ; small gate, since the mirror node recovers from 0 V after each EN rise
xmirror_out detect mirror detect_source detect_source sg13_hv_pmos w=2u l=2u  ; 1:1, no body effect between the two
* The degeneration caps the pull-up on detect at a few microamps. Without it, while the solver steps
* gmin down, the mirror node sits low, detect reads VIN low until the last steps, and the macro's
* operating point then fails to converge.
xdegenerate_diode vin mirror_source vss rppd w=0.5u l=578u       ; 300 kOhm, about 140 mV at the trip; 150 kOhm stopped the macro's operating point
xdegenerate_out vin detect_source vss rppd w=0.5u l=578u         ; matched to xdegenerate_diode
* On a fast VIN ramp with EN tied to VIN the mirror node must not ride up with VIN, or the reference
* lags the sense side and the lock-out trips below its threshold. This capacitor holds it back.
xmirror_cap mirror vss cap_cmim w=2.8u l=2.8u                   ; 12 fF, 50 fF cost 120 ns of EN-rise delay at slow_hot
xcascode detect en sense_drain vss sg13_hv_nmos w=1u l=0.5u     ; keeps the detect swing off tap
xsense sense_drain tap vss vss sg13_hv_nmos w=12u l=6u          ; density step of 8 against xdiode
xdetect_pullup detect en vin vin sg13_hv_pmos w=0.5u l=0.5u     ; reads VIN low in power-down
* Below about 1.4 V nothing in the comparator conducts, so detect follows whichever capacitance is
* largest. This capacitor makes that VIN, which reads VIN low.
xfollow_cap detect vin cap_cmim w=2.7u l=2.7u                   ; 11.4 fF, bottom plate on vin; 6.3 fF let a 30 ns ramp to 2.0 V trip at fast_hot

* START PULSE
* For 25 ns after an EN rise xprecharge lifts base above its final level, so tap settles from below
* against a strong reference and the string needs no charge from the top. With EN tied to VIN there
* is no pulse, so VIN ramps inject nothing.
xdelay_r enb delay vss rppd w=0.5u l=577u                       ; 300 kOhm
xdelay_c delay vss cap_cmim w=8u l=8u                           ; 96 fF, about 25 ns with the resistor
xdelayb_p delayb delay vin vin sg13_hv_pmos w=1u l=0.5u
xdelayb_n delayb delay vss vss sg13_hv_nmos w=0.5u l=0.5u
xlate_p late delayb vin vin sg13_hv_pmos w=1u l=0.5u
xlate_n late delayb vss vss sg13_hv_nmos w=0.5u l=0.5u
xstart_pa start_b en vin vin sg13_hv_pmos w=1u l=0.5u
xstart_pb start_b late vin vin sg13_hv_pmos w=1u l=0.5u
xstart_na start_b en start_stack vss sg13_hv_nmos w=1u l=0.5u
xstart_nb start_stack late vss vss sg13_hv_nmos w=1u l=0.5u
xprecharge base start_b vin vin sg13_hv_pmos w=2u l=0.5u        ; 4u/0.5u lifted base so far that tap lagged it after the pulse and tripped at 1.85 V at fast_high_rc; 1u/2u left tap ahead during the pulse

* LOGIC
xenb_p enb en vin vin sg13_hv_pmos w=1u l=0.5u
xenb_n enb en vss vss sg13_hv_nmos w=0.5u l=0.5u
xgood_p good detect vin vin sg13_hv_pmos w=6u l=0.5u            ; switches above VIN/2, so detect swings less after EN rise; with 1u to 4u the macro's operating point failed in some runs
xgood_n good detect vss vss sg13_hv_nmos w=0.5u l=0.5u
xnand_pa ready en vin vin sg13_hv_pmos w=1u l=0.5u              ; EN low forces ena low through this gate alone
xnand_pb ready good vin vin sg13_hv_pmos w=1u l=0.5u
xnand_na ready en stack vss sg13_hv_nmos w=2u l=0.5u            ; doubled for the series stack
xnand_nb stack good vss vss sg13_hv_nmos w=2u l=0.5u            ; doubled for the series stack
xout_p ena_drive ready vin vin sg13_hv_pmos w=6u l=0.5u         ; drives the enable gates and the route in under 5 ns
xout_n ena_drive ready vss vss sg13_hv_nmos w=3u l=0.5u         ; drives the enable gates and the route in under 5 ns

* WIRE LOADS
* Estimate: ena runs 400 um on Metal2, 0.5 um wide, to bias, ea, buffer and pgood.
rena ena_drive ena 70
cena_drive ena_drive vss 20f
cena ena vss 20f
* Estimate: 20 to 40 um of Metal1 on each internal node.
cbase base vss 4f
ctap tap vss 3f
cdetect detect vss 2f
cstring string vss 4f

.ends uvlo
