* NODE SHUNT
* Some runs left the first operating-point matrix singular, with NaN on every node, or reached it
* only through ngspice's transient fallback. A 1 TOhm shunt on each node, far below any conductance
* of the working circuit, gives every node a DC path. The leakage benches pd and uvlo leave it out,
* since it adds to what they measure.
.option rshunt=1e12
