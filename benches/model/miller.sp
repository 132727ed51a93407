Homeward-Rail model bench, Miller network
.include {{header}}
.include {{netlist}}

vea ea 0 dc 1.6 ac 1
vout vout 0 dc 1.2
xmiller ea vout 0 miller

.control
ac dec 10 10k 100meg
let impedance = v(ea) / (-i(vea))
write miller.raw impedance
.endc

.end
