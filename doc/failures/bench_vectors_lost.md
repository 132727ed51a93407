# Bench figures lost between analyses

Several benches first failed with "vector ibias_ua is not available", and the pass bench printed one gate capacitance for three currents. ngspice keeps a `let` vector in the plot of the analysis that made it, so a later analysis cannot see it, and an `alter` that failed left every AC run on one operating point.

Each bench now copies a value it needs later into a shell variable with `set` before the next analysis, and the pass bench's figures were checked against a sweep.
