# Crossed corners

Each block's shortest bench runs once at corners that cross the locked ones, outside CI. The table is written by `make crossings` (homeward_rail/crossings.py) from `signoff sim` runs of build/crossings/crossings.toml, which is signoff/homeward_rail.toml with the corners below added. The drawn cells are simulated from their extraction and the rest from the schematic, as in every other bench. A mismatch row shows its worst sample, or the worse end of mean and 3 sigma. A value marked missed fails its row there. This table comes from commit f62bb93.

| Corner | Process, supply, temperature, rppd and MIM |
|---|---|
| fast_hot_low_vin | ff, 2.5 V, 85 C, low R and C |
| slow_cold_high_vin | ss, 3.3 V, -20 C, high R and C |
| slow_low_rc | ss, 2.5 V, -20 C, low R and C |
| fast_high_rc | ff, 3.3 V, 85 C, high R and C |
| fast_cold_high_rc | ff, 3.3 V, -20 C, high R and C |

| Bench | Row | Limit | fast_hot_low_vin | slow_cold_high_vin | slow_low_rc | fast_high_rc | fast_cold_high_rc |
|---|---|---|---|---|---|---|---|
| bias | bias_overshoot | at most 25 % | 0 | 0 | 0 | 0 | 0 |
| bias | bias_startup | at most 5 us | 1.311 | 0.92 | 1.33 | 0.8166 | 0.6902 |
| bias | bias_startup_mismatch, worst sample | at most 5 us | 1.686 | 1.594 | 1.861 | 1.362 | 1.243 |
| ea | ea_headroom | at most 0.4 V | 0.3272 | 0.273 | 0.2403 | 0.3497 | 0.2786 |
| ea | ea_offset, mean and 3 sigma of 20 samples | at least -7, at most 7 mV | -5.19 | -5.053 | -5.066 | -5.211 | -5.121 |
| uvlo | uvlo_fall_delay | at most 20 ns | 6.512 | 6.391 | 6.41 | 6.426 | 6.205 |
| uvlo | uvlo_fall_floor, mean and 3 sigma of 20 samples | at least 1.8 V | 1.966 | 2.046 | 2.112 | 1.887 | 1.818 |
| uvlo | uvlo_hysteresis, mean and 3 sigma of 20 samples | at least 0.1 V | 0.1774 | 0.1204 | 0.1276 | 0.1702 | 0.113 |
| uvlo | uvlo_off_current | at most 10 nA | 0.6711 | 0.5353 | 0.1121 | 1.316 | 0.6263 |
| uvlo | uvlo_rise, mean and 3 sigma of 20 samples | at least 1.9, at most 2.45 V | 2.249 | 2.275 | 2.352 | 2.058 | 1.933 |
| uvlo | uvlo_rise_delay | at most 0.3 us | 0.04167 | 0.03465 | 0.3457 (missed) | 0.02879 | 0.02831 |
| pgood | pg_fall_threshold | at most 1 V | 0.9679 | 0.9682 | 0.9689 | 0.9673 | 0.9683 |
| pgood | pg_rise_threshold | at least 91, at most 95 % | 93.78 | 93.61 | 93.62 | 93.77 | 93.58 |
| stb | phase_margin cdomain=0.0 iload=0.0 | at least 45 deg | 58.76 | 62.04 | 61.68 | 58.93 | 61.16 |
| stb | phase_margin_domain cdomain=0.0 iload=0.0 | at least 45 deg | 58.76 | 62.04 | 61.68 | 58.93 | 61.16 |
| stb | phase_margin_mismatch cdomain=0.0 iload=0.0, worst sample | at least 45 deg | 57.99 | 60.87 | 60.63 | 57.99 | 59.93 |
| loadstep | loadstep_overshoot cdomain=0.0 ihigh=10m ilow=0.1m tedge=1u | at most 150 mV | 118.2 | 117 | 96 | 144.1 | 113.3 |
| loadstep | loadstep_pg_held cdomain=0.0 ihigh=10m ilow=0.1m tedge=1u | at most 0  | 0 | 0 | 0 | 0 | 0 |
| loadstep | undershoot cdomain=0.0 ihigh=10m ilow=0.1m tedge=1u | at most 150 mV | 94.64 | 83.86 | 73.7 | 108.5 | 82.22 |
| loadstep | undershoot_domain cdomain=0.0 ihigh=10m ilow=0.1m tedge=1u | at most 150 mV | 94.64 | 83.86 | 73.7 | 108.5 | 82.22 |
| wakeup | wakeup cdomain=0.0 iload=1m | at most 10 us | 2.021 | 3.12 | 2.898 | 2.243 | 2.64 |
| wakeup | wakeup_domain cdomain=0.0 iload=1m | at most 10 us | 2.021 | 3.12 | 2.898 | 2.243 | 2.64 |
| rewake | rewake_single_pg_edge iload=0 toff=0.2u | at least 1, at most 1  | 1 | 1 | 1 | 1 | 1 |
| rewake | rewake_single_pg_edge iload=0 toff=1u | at least 1, at most 1  | 1 | 1 | 1 | 1 | 1 |
| rewake | rewake_single_pg_edge iload=0 toff=5u | at least 1, at most 1  | 1 | 1 | 1 | 1 | 1 |
| rewake | rewake_single_pg_edge iload=10m toff=0.2u | at least 1, at most 1  | 1 | 1 | 1 | 1 | 1 |
| rewake | rewake_single_pg_edge iload=10m toff=1u | at least 1, at most 1  | 1 | 1 | 1 | 1 | 1 |
| rewake | rewake_single_pg_edge iload=10m toff=5u | at least 1, at most 1  | 1 | 1 | 1 | 1 | 1 |
| rewake | rewake_vout_after_pg iload=0 toff=0.2u | at least 1 V | 1.199 | 1.195 | 1.198 | 1.199 | 1.195 |
| rewake | rewake_vout_after_pg iload=0 toff=1u | at least 1 V | 1.199 | 1.195 | 1.198 | 1.199 | 1.195 |
| rewake | rewake_vout_after_pg iload=0 toff=5u | at least 1 V | 1.199 | 1.193 | 1.195 | 1.199 | 1.193 |
| rewake | rewake_vout_after_pg iload=10m toff=0.2u | at least 1 V | 1.193 | 1.188 | 1.192 | 1.189 | 1.188 |
| rewake | rewake_vout_after_pg iload=10m toff=1u | at least 1 V | 1.193 | 1.188 | 1.192 | 1.189 | 1.188 |
| rewake | rewake_vout_after_pg iload=10m toff=5u | at least 1 V | 1.193 | 1.188 | 1.192 | 1.189 | 1.188 |
| poweron | poweron_pg_honest tramp=10u | at most 0  | 0 | 0 | 0 | 0 | 0 |
| poweron | poweron_pg_honest tramp=200u | at most 0  | 0 | 0 | 0 | 0 | 0 |
| poweron | poweron_regulate tramp=10u | at most 10 us | 2.391 | 3.277 | 2.912 | 2.728 | 3.02 |
| poweron | poweron_regulate tramp=200u | at most 10 us | 3.617 | 5.31 | 4.275 | 4.361 | 4.896 |
| poweron | poweron_single_pg_edge tramp=10u | at least 1, at most 1  | 1 | 1 | 1 | 1 | 1 |
| poweron | poweron_single_pg_edge tramp=200u | at least 1, at most 1  | 1 | 1 | 1 | 1 | 1 |
| poweron | poweron_vout_fall_low tramp=10u | at least 1.164 V | 1.196 | 1.181 | 1.196 | 1.179 | 1.181 |
| poweron | poweron_vout_fall_low tramp=200u | at least 1.164 V | 1.199 | 1.199 | 1.199 | 1.199 | 1.199 |
| poweron | poweron_vout_peak tramp=10u | at most 1.236 V | 1.2 | 1.2 | 1.2 | 1.22 | 1.221 |
| poweron | poweron_vout_peak tramp=200u | at most 1.236 V | 1.2 | 1.201 | 1.2 | 1.201 | 1.201 |

Rows with runs that gave no value, as signoff printed them:

- none

Values outside their row or missing, and rows with unmeasured runs: 1.
