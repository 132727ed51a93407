* NODE SHUNT
* Some transient runs at crossed corners left the first operating-point matrix singular, with NaN on
* every node. A 1 TOhm shunt on each node, far below any conductance of the working circuit, gives
* every node a DC path. The DC and AC benches (dcreg, stb, psr) converge without it and leave it out,
* as an integrator's testbench would, and so do the leakage benches pd and uvlo.
.option rshunt=1e12
