# Long records on the model

These tables are written by `make records` (homeward_rail/records.py) from a run at commit ee774ba. Every figure comes from the Verilog-A model, fitted at each corner by the model bench, and none from transistors.

## Duty cycle

Each of 100 cycles of 1 ms raises EN for 10 us. The domain draws 0.1 mA while EN is high, and a burst of 10 mA for 3 us starts 5 us after EN rises, with 1 us edges. The load is the NMOS mirror of the transistor benches. The input current includes the load, and the macro's own share is the input current less the mirror's current.

| Corner | Average input current over the run (uA) | Least and greatest a cycle (uA) | Macro's own share (uA) | Cycles with PG high at the burst | Lowest VOUT in a burst (V) | Highest VOUT awake (V) |
|---|---|---|---|---|---|---|
| tt | 31.232 | 31.232 to 31.233 | 1.038 | 100 of 100 | 1.1115 | 1.3176 |
| slow_cold | 30.874 | 30.874 to 30.874 | 0.797 | 100 of 100 | 1.1157 | 1.3187 |
| slow_hot | 30.820 | 30.820 to 30.820 | 0.966 | 100 of 100 | 1.0877 | 1.3511 |
| fast_hot | 31.562 | 31.562 to 31.562 | 1.372 | 100 of 100 | 1.1055 | 1.3182 |

## Load-step sweep

The load steps from 0.1 mA to each level at 10 us and back at 50 us, with both edges of the time given.

| Corner | Step to | Edge | Undershoot (mV) | Overshoot (mV) | Load regulation (mV) |
|---|---|---|---|---|---|
| tt | 1mA | 100ns | 83.9 | 78.3 | 0.02 |
| tt | 1mA | 300ns | 46.0 | 56.9 | 0.02 |
| tt | 1mA | 1us | 22.7 | 29.5 | 0.02 |
| tt | 1mA | 3us | 10.6 | 13.1 | 0.02 |
| tt | 1mA | 10us | 4.0 | 4.6 | 0.02 |
| tt | 2mA | 100ns | 122.5 | 117.2 | 0.02 |
| tt | 2mA | 300ns | 69.6 | 86.2 | 0.02 |
| tt | 2mA | 1us | 35.3 | 47.5 | 0.02 |
| tt | 2mA | 3us | 18.0 | 23.1 | 0.02 |
| tt | 2mA | 10us | 7.5 | 8.9 | 0.02 |
| tt | 5mA | 100ns | 192.5 | 196.1 | 0.04 |
| tt | 5mA | 300ns | 113.5 | 140.9 | 0.04 |
| tt | 5mA | 1us | 60.5 | 81.4 | 0.04 |
| tt | 5mA | 3us | 32.4 | 43.4 | 0.04 |
| tt | 5mA | 10us | 15.1 | 19.1 | 0.04 |
| tt | 10mA | 100ns | 264.6 | 296.4 | 0.05 |
| tt | 10mA | 300ns | 159.3 | 203.0 | 0.05 |
| tt | 10mA | 1us | 88.1 | 117.7 | 0.05 |
| tt | 10mA | 3us | 48.5 | 65.6 | 0.05 |
| tt | 10mA | 10us | 24.1 | 31.5 | 0.05 |
| slow_cold | 1mA | 100ns | 79.6 | 73.8 | 0.02 |
| slow_cold | 1mA | 300ns | 44.3 | 55.0 | 0.02 |
| slow_cold | 1mA | 1us | 22.3 | 29.7 | 0.02 |
| slow_cold | 1mA | 3us | 10.7 | 13.5 | 0.02 |
| slow_cold | 1mA | 10us | 4.2 | 4.9 | 0.02 |
| slow_cold | 2mA | 100ns | 116.5 | 111.4 | 0.02 |
| slow_cold | 2mA | 300ns | 65.9 | 83.6 | 0.02 |
| slow_cold | 2mA | 1us | 34.6 | 47.5 | 0.02 |
| slow_cold | 2mA | 3us | 17.9 | 23.5 | 0.02 |
| slow_cold | 2mA | 10us | 7.6 | 9.3 | 0.02 |
| slow_cold | 5mA | 100ns | 184.4 | 191.1 | 0.04 |
| slow_cold | 5mA | 300ns | 108.1 | 138.8 | 0.04 |
| slow_cold | 5mA | 1us | 57.3 | 81.3 | 0.04 |
| slow_cold | 5mA | 3us | 31.7 | 43.6 | 0.04 |
| slow_cold | 5mA | 10us | 15.1 | 19.5 | 0.04 |
| slow_cold | 10mA | 100ns | 254.2 | 300.7 | 0.05 |
| slow_cold | 10mA | 300ns | 152.9 | 204.0 | 0.05 |
| slow_cold | 10mA | 1us | 83.6 | 118.7 | 0.05 |
| slow_cold | 10mA | 3us | 46.6 | 65.6 | 0.05 |
| slow_cold | 10mA | 10us | 23.7 | 31.8 | 0.05 |
| slow_hot | 1mA | 100ns | 106.7 | 93.9 | 0.03 |
| slow_hot | 1mA | 300ns | 60.6 | 72.2 | 0.03 |
| slow_hot | 1mA | 1us | 31.2 | 40.6 | 0.03 |
| slow_hot | 1mA | 3us | 15.1 | 18.8 | 0.03 |
| slow_hot | 1mA | 10us | 6.0 | 6.9 | 0.03 |
| slow_hot | 2mA | 100ns | 152.6 | 138.6 | 0.04 |
| slow_hot | 2mA | 300ns | 89.5 | 107.5 | 0.04 |
| slow_hot | 2mA | 1us | 47.6 | 63.8 | 0.04 |
| slow_hot | 2mA | 3us | 25.1 | 32.4 | 0.04 |
| slow_hot | 2mA | 10us | 10.8 | 13.1 | 0.04 |
| slow_hot | 5mA | 100ns | 235.0 | 226.5 | 0.06 |
| slow_hot | 5mA | 300ns | 142.3 | 172.5 | 0.06 |
| slow_hot | 5mA | 1us | 78.4 | 106.2 | 0.06 |
| slow_hot | 5mA | 3us | 43.9 | 58.8 | 0.06 |
| slow_hot | 5mA | 10us | 21.2 | 27.1 | 0.06 |
| slow_hot | 10mA | 100ns | 318.4 | 338.4 | 0.08 |
| slow_hot | 10mA | 300ns | 196.6 | 244.7 | 0.08 |
| slow_hot | 10mA | 1us | 111.7 | 150.9 | 0.08 |
| slow_hot | 10mA | 3us | 63.8 | 86.9 | 0.08 |
| slow_hot | 10mA | 10us | 33.0 | 43.5 | 0.08 |
| fast_hot | 1mA | 100ns | 89.8 | 84.3 | 0.03 |
| fast_hot | 1mA | 300ns | 48.9 | 59.0 | 0.03 |
| fast_hot | 1mA | 1us | 23.2 | 29.0 | 0.03 |
| fast_hot | 1mA | 3us | 10.5 | 12.5 | 0.03 |
| fast_hot | 1mA | 10us | 3.9 | 4.3 | 0.03 |
| fast_hot | 2mA | 100ns | 131.1 | 125.5 | 0.04 |
| fast_hot | 2mA | 300ns | 74.5 | 89.5 | 0.04 |
| fast_hot | 2mA | 1us | 37.2 | 47.5 | 0.04 |
| fast_hot | 2mA | 3us | 18.2 | 22.5 | 0.04 |
| fast_hot | 2mA | 10us | 7.3 | 8.5 | 0.04 |
| fast_hot | 5mA | 100ns | 203.6 | 205.4 | 0.06 |
| fast_hot | 5mA | 300ns | 121.4 | 145.3 | 0.06 |
| fast_hot | 5mA | 1us | 64.7 | 82.1 | 0.06 |
| fast_hot | 5mA | 3us | 33.9 | 43.2 | 0.06 |
| fast_hot | 5mA | 10us | 15.2 | 18.6 | 0.06 |
| fast_hot | 10mA | 100ns | 279.8 | 298.7 | 0.08 |
| fast_hot | 10mA | 300ns | 170.2 | 206.0 | 0.08 |
| fast_hot | 10mA | 1us | 94.3 | 118.6 | 0.08 |
| fast_hot | 10mA | 3us | 51.7 | 66.0 | 0.08 |
| fast_hot | 10mA | 10us | 24.7 | 31.1 | 0.08 |

All 84 records ran.
