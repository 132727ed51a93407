.include core.spice
.include pass.spice
.include bleed.spice
.include cout.spice
.include pgood.spice
.include uvlo.spice
.include boost.spice

* The stability benches open the main loop between fb and fbin and the boost loop between vout and
* sense, so the loop is netlisted once, here.
.subckt homeward_rail_loop vin vss en vref vout pg fb fbin sense
xuvlo vin vss en ena uvlo
xcore vin vss ena vref gate vout fb fbin pgr pgf pb nb enb core
xpass vin gate vout pass
xbleed vout vss nb bleed
xcout vout vss cout
xpgood vin vss ena enb pb vref pgr pgf gate pg ready pgood
xboost vin vss ena pb nb ready sense gate boost
.ends homeward_rail_loop

.subckt homeward_rail vin vss en vref vout pg
xloop vin vss en vref vout pg fb fb vout homeward_rail_loop
.ends homeward_rail
