# Long records on the model

These tables are written by `make records` (homeward_rail/records.py) from a run at commit 7300e8d. Every figure comes from the Verilog-A model, fitted at each corner by the model bench, and none from transistors.

## Duty cycle

Each of 100 cycles of 1 ms raises EN for 10 us. The domain draws 0.1 mA while EN is high, and a burst of 10 mA for 3 us starts 5 us after EN rises, with 1 us edges. The load is the NMOS mirror of the transistor benches. The input current includes the load, and the macro's own share is the input current less the mirror's current.

| Corner | Average input current over the run (uA) | Least and greatest a cycle (uA) | Macro's own share (uA) | Cycles with PG high at the burst | Lowest VOUT in a burst (V) | Highest VOUT awake (V) |
|---|---|---|---|---|---|---|
| tt | failed: ngspice failed in /work/main/build/records/tt/duty: doAnalyses: TRAN:  Timestep too small; time = 0.000529363, timestep = 2.5e-20: trouble with node "vsup#branch" | | | | | |
| slow_cold | failed: ngspice failed in /work/main/build/records/slow_cold/duty: doAnalyses: TRAN:  Timestep too small; time = 0.00053901, timestep = 2.5e-20: trouble with node "vsup#branch" | | | | | |
| slow_hot | failed: ngspice failed in /work/main/build/records/slow_hot/duty: doAnalyses: TRAN:  Timestep too small; time = 0.000529571, timestep = 2.5e-20: trouble with node "vsup#branch" | | | | | |
| fast_hot | failed: ngspice failed in /work/main/build/records/fast_hot/duty: doAnalyses: TRAN:  Timestep too small; time = 0.000528554, timestep = 2.5e-20: trouble with node "pg" | | | | | |

## Load-step sweep

The load steps from 0.1 mA to each level at 10 us and back at 50 us, with both edges of the time given.

| Corner | Step to | Edge | Undershoot (mV) | Overshoot (mV) | Load regulation (mV) |
|---|---|---|---|---|---|
| tt | 1mA | 100ns | 55.9 | 41.9 | 0.02 |
| tt | 1mA | 300ns | 39.8 | 38.0 | 0.02 |
| tt | 1mA | 1us | 22.4 | 29.4 | 0.02 |
| tt | 1mA | 3us | 10.6 | 13.0 | 0.02 |
| tt | 1mA | 10us | 4.0 | 4.6 | 0.02 |
| tt | 2mA | 100ns | 90.6 | 60.3 | 0.02 |
| tt | 2mA | 300ns | 60.1 | 48.6 | 0.02 |
| tt | 2mA | 1us | 32.8 | 43.7 | 0.02 |
| tt | 2mA | 3us | 18.3 | 23.0 | 0.02 |
| tt | 2mA | 10us | 7.5 | 8.9 | 0.02 |
| tt | 5mA | 100ns | 159.6 | 70.6 | 0.04 |
| tt | 5mA | 300ns | 101.1 | 67.4 | 0.04 |
| tt | 5mA | 1us | 52.5 | 59.2 | 0.04 |
| tt | 5mA | 3us | 30.4 | 42.8 | 0.04 |
| tt | 5mA | 10us | 15.5 | 19.1 | 0.04 |
| tt | 10mA | 100ns | 234.2 | 131.1 | 0.05 |
| tt | 10mA | 300ns | 143.0 | 96.8 | 0.05 |
| tt | 10mA | 1us | 77.4 | 77.5 | 0.05 |
| tt | 10mA | 3us | 43.0 | 53.3 | 0.05 |
| tt | 10mA | 10us | 23.5 | 31.4 | 0.05 |
| slow_cold | 1mA | 100ns | 53.9 | 36.5 | 0.02 |
| slow_cold | 1mA | 300ns | 37.3 | 35.2 | 0.02 |
| slow_cold | 1mA | 1us | 21.2 | 29.6 | 0.02 |
| slow_cold | 1mA | 3us | 11.0 | 13.4 | 0.02 |
| slow_cold | 1mA | 10us | 4.2 | 4.9 | 0.02 |
| slow_cold | 2mA | 100ns | 84.4 | 62.3 | 0.02 |
| slow_cold | 2mA | 300ns | 57.7 | 46.5 | 0.02 |
| slow_cold | 2mA | 1us | 31.3 | 40.3 | 0.02 |
| slow_cold | 2mA | 3us | 17.5 | 23.4 | 0.02 |
| slow_cold | 2mA | 10us | 7.6 | 9.3 | 0.02 |
| slow_cold | 5mA | 100ns | 165.2 | 82.1 | 0.04 |
| slow_cold | 5mA | 300ns | 101.8 | 67.8 | 0.04 |
| slow_cold | 5mA | 1us | 51.0 | 57.5 | 0.04 |
| slow_cold | 5mA | 3us | 28.9 | 41.8 | 0.04 |
| slow_cold | 5mA | 10us | 15.1 | 19.5 | 0.04 |
| slow_cold | 10mA | 100ns | 238.1 | 116.6 | 0.05 |
| slow_cold | 10mA | 300ns | 146.5 | 97.5 | 0.05 |
| slow_cold | 10mA | 1us | 73.9 | 77.9 | 0.05 |
| slow_cold | 10mA | 3us | 41.5 | 52.9 | 0.05 |
| slow_cold | 10mA | 10us | 22.3 | 31.7 | 0.05 |
| slow_hot | 1mA | 100ns | 76.7 | 43.3 | 0.02 |
| slow_hot | 1mA | 300ns | 53.8 | 43.7 | 0.02 |
| slow_hot | 1mA | 1us | 31.1 | 40.5 | 0.02 |
| slow_hot | 1mA | 3us | 15.1 | 18.8 | 0.02 |
| slow_hot | 1mA | 10us | 5.9 | 6.9 | 0.02 |
| slow_hot | 2mA | 100ns | 114.2 | 70.9 | 0.04 |
| slow_hot | 2mA | 300ns | 77.4 | 55.8 | 0.04 |
| slow_hot | 2mA | 1us | 44.6 | 52.4 | 0.04 |
| slow_hot | 2mA | 3us | 25.4 | 32.3 | 0.04 |
| slow_hot | 2mA | 10us | 10.8 | 13.1 | 0.04 |
| slow_hot | 5mA | 100ns | 190.9 | 83.6 | 0.05 |
| slow_hot | 5mA | 300ns | 122.6 | 75.8 | 0.05 |
| slow_hot | 5mA | 1us | 69.4 | 70.8 | 0.05 |
| slow_hot | 5mA | 3us | 41.6 | 52.6 | 0.05 |
| slow_hot | 5mA | 10us | 21.3 | 27.1 | 0.05 |
| slow_hot | 10mA | 100ns | 282.6 | 122.1 | 0.07 |
| slow_hot | 10mA | 300ns | 180.3 | 99.0 | 0.07 |
| slow_hot | 10mA | 1us | 99.8 | 100.0 | 0.07 |
| slow_hot | 10mA | 3us | 57.5 | 65.3 | 0.07 |
| slow_hot | 10mA | 10us | 32.6 | 43.3 | 0.07 |
| fast_hot | 1mA | 100ns | 61.9 | 46.8 | 0.03 |
| fast_hot | 1mA | 300ns | 43.9 | 42.5 | 0.03 |
| fast_hot | 1mA | 1us | 23.5 | 28.9 | 0.03 |
| fast_hot | 1mA | 3us | 10.5 | 12.5 | 0.03 |
| fast_hot | 1mA | 10us | 3.9 | 4.3 | 0.03 |
| fast_hot | 2mA | 100ns | 101.6 | 54.5 | 0.04 |
| fast_hot | 2mA | 300ns | 62.9 | 51.3 | 0.04 |
| fast_hot | 2mA | 1us | 35.4 | 46.9 | 0.04 |
| fast_hot | 2mA | 3us | 18.1 | 22.5 | 0.04 |
| fast_hot | 2mA | 10us | 7.3 | 8.5 | 0.04 |
| fast_hot | 5mA | 100ns | 180.2 | 92.6 | 0.06 |
| fast_hot | 5mA | 300ns | 105.7 | 77.3 | 0.06 |
| fast_hot | 5mA | 1us | 55.6 | 63.9 | 0.06 |
| fast_hot | 5mA | 3us | 32.9 | 43.1 | 0.06 |
| fast_hot | 5mA | 10us | 15.1 | 18.5 | 0.06 |
| fast_hot | 10mA | 100ns | 234.8 | 129.9 | 0.08 |
| fast_hot | 10mA | 300ns | 153.8 | 115.4 | 0.08 |
| fast_hot | 10mA | 1us | 78.8 | 80.3 | 0.08 |
| fast_hot | 10mA | 3us | 46.1 | 55.0 | 0.08 |
| fast_hot | 10mA | 10us | 24.8 | 31.0 | 0.08 |

4 of 84 records failed.
