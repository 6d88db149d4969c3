# Crossings: each block's shortest bench at the crossings (schematic)

Made by `records/crossings/crossings.py` (`make crossings`, outside CI) on tree 79a8aa9, from the schematic netlists in build/cells: every figure below comes from the schematic, in one `signoff sim` run per bench and crossing, each once, with no mismatch:

    signoff sim records/crossings/crossings.toml BENCH --corner CROSSING --samples 0

## How it was run

- `crossings.toml` is a sign-off configuration of its own (kind models), beside this file and not in signoff/, so that no `signoff run` takes it. Its cells, spice settings and benches are those of signoff/chebbiref.toml; its rows are copies, with their limits, of the rows in signoff/chebbiref.toml and the locked limits that these benches feed; drift_ratio is held at the crossings of ss and ff transistors. The script checks all of that, and `signoff validate`, before it runs.
- After each run the script checks the run's model header against the crossing (process, res/cap files, temperature, supply, mismatch off), reads `spec/values.csv` and the bench's printed figures, and holds signoff's verdict on each row against the row's limit. Run folders are kept in build/crossings.
- Two runs at a time, one ngspice thread each, never the same bench twice at once.

| crossing | process, passives, supply, temperature | what it crosses |
|---|---|---|
| ss_cold | ss, res/cap high, 1.5 V, -40 C | slow and cold: the specification's ss corner itself (ss is already at 1.5 V, -40 C, res/cap high) |
| ff_hot_lowv | ff, res/cap low, 1.5 V, 85 C | fast and hot at low supply: the ff corner at 1.5 V |
| ss_rclow | ss, res/cap low, 1.5 V, -40 C | passives against transistors: ss transistors with res/cap low |
| ff_rchigh | ff, res/cap high, 1.95 V, 85 C | passives against transistors: ff transistors with res/cap high |
| sf_highv | sf, res/cap nominal, 1.95 V, 85 C | the sf corner at the other supply, 1.95 V |
| fs_lowv | fs, res/cap nominal, 1.5 V, -40 C | the fs corner at the other supply, 1.5 V |

- Bench comp sweeps 1.5 and 1.95 V, -40 and 85 C itself: only the process and the passives are the crossing's.
- Bench loop runs at -40 and 85 C itself: the process, the passives and the supply are the crossing's.
- Bench f7 runs at its row's 85 C: the process, the passives and the supply are the crossing's.

## Results

| bench | crossing | figures | rows (limit) |
|---|---|---|---|
| outmirror | ss_cold | iout_swing_pct 0.027434; iout_ua 3.62324 | outmirror_swing met (<= 1 %) |
| outmirror | ff_hot_lowv | iout_swing_pct 0.223204; iout_ua 4.61147 | outmirror_swing met (<= 1 %) |
| outmirror | ss_rclow | iout_swing_pct 0.0323802; iout_ua 4.9135 | outmirror_swing met (<= 1 %) |
| outmirror | ff_rchigh | iout_swing_pct 0.00247531; iout_ua 3.39351 | outmirror_swing met (<= 1 %) |
| outmirror | sf_highv | iout_swing_pct 0.00216722; iout_ua 3.92207 | outmirror_swing met (<= 1 %) |
| outmirror | fs_lowv | iout_swing_pct 0.0541869; iout_ua 4.13938 | outmirror_swing met (<= 1 %) |
| comp | ss_cold | trip_worst_mv 0.0805057, trip_resolution_mv 0.001; the 16 trips 0.0306 to 0.0805 mV | comp_trip met (<= 1 mV); comp_resolution met (<= 0.01 mV) |
| comp | ff_hot_lowv | trip_worst_mv 0.0765147, trip_resolution_mv 0.001; the 16 trips 0.0335 to 0.0765 mV | comp_trip met (<= 1 mV); comp_resolution met (<= 0.01 mV) |
| comp | ss_rclow | trip_worst_mv 0.0828697, trip_resolution_mv 0.001; the 16 trips 0.0295 to 0.0829 mV | comp_trip met (<= 1 mV); comp_resolution met (<= 0.01 mV) |
| comp | ff_rchigh | trip_worst_mv 0.0805012, trip_resolution_mv 0.001; the 16 trips 0.0346 to 0.0805 mV | comp_trip met (<= 1 mV); comp_resolution met (<= 0.01 mV) |
| comp | sf_highv | trip_worst_mv 0.0865036, trip_resolution_mv 0.001; the 16 trips 0.0296 to 0.0865 mV | comp_trip met (<= 1 mV); comp_resolution met (<= 0.01 mV) |
| comp | fs_lowv | trip_worst_mv 0.076521, trip_resolution_mv 0.001; the 16 trips 0.0346 to 0.0765 mV | comp_trip met (<= 1 mV); comp_resolution met (<= 0.01 mV) |
| loop | ss_cold | pm_deg 180; gm_db 13.88, worst_code 4, worst_temp -40, peak_gain_db -13.862 | loop_pm met (>= 45 deg) |
| loop | ff_hot_lowv | pm_deg 180; gm_db 13.482, worst_code 4, worst_temp -40, peak_gain_db -13.461 | loop_pm met (>= 45 deg) |
| loop | ss_rclow | pm_deg 180; gm_db 13.891, worst_code 4, worst_temp -40, peak_gain_db -13.878 | loop_pm met (>= 45 deg) |
| loop | ff_rchigh | pm_deg 180; gm_db 13.13, worst_code 4, worst_temp -40, peak_gain_db -13.121 | loop_pm met (>= 45 deg) |
| loop | sf_highv | pm_deg 180; gm_db 13.136, worst_code 4, worst_temp -40, peak_gain_db -13.117 | loop_pm met (>= 45 deg) |
| loop | fs_lowv | pm_deg 180; gm_db 13.891, worst_code 4, worst_temp -40, peak_gain_db -13.873 | loop_pm met (>= 45 deg) |
| f7 | ss_cold | t4_sag_mv 0.4636; i_body_code4_na 17.954, r_t4_kohm 25.82, t4_sag_bound_mv 14.2044 | ladder_f7 met (<= 1 mV) |
| f7 | ff_hot_lowv | t4_sag_mv 0.4546; i_body_code4_na 22.287, r_t4_kohm 20.396, t4_sag_bound_mv 14.0099 | ladder_f7 met (<= 1 mV) |
| f7 | ss_rclow | t4_sag_mv 0.44; i_body_code4_na 23.075, r_t4_kohm 19.066, t4_sag_bound_mv 14.0176 | ladder_f7 met (<= 1 mV) |
| f7 | ff_rchigh | t4_sag_mv 0.5699; i_body_code4_na 21.107, r_t4_kohm 27.002, t4_sag_bound_mv 16.078 | ladder_f7 met (<= 1 mV) |
| f7 | sf_highv | t4_sag_mv 0.4745; i_body_code4_na 20.361, r_t4_kohm 23.306, t4_sag_bound_mv 14.2086 | ladder_f7 met (<= 1 mV) |
| f7 | fs_lowv | t4_sag_mv 0.5221; i_body_code4_na 22.866, r_t4_kohm 22.832, t4_sag_bound_mv 15.6859 | ladder_f7 met (<= 1 mV) |
| noclock | ss_cold | iout_dev_pct 0.0407, sel_ok 1; iout_ua 3.62177, iout_code2_ua 3.62324 | noclock_iout met (<= 0.5 %); noclock_sel met (>= 1) |
| noclock | ff_hot_lowv | iout_dev_pct 0.0002, sel_ok 1; iout_ua 4.61147, iout_code2_ua 4.61147 | noclock_iout met (<= 0.5 %); noclock_sel met (>= 1) |
| noclock | ss_rclow | iout_dev_pct 0.0384, sel_ok 1; iout_ua 4.91161, iout_code2_ua 4.9135 | noclock_iout met (<= 0.5 %); noclock_sel met (>= 1) |
| noclock | ff_rchigh | iout_dev_pct 0, sel_ok 1; iout_ua 3.39351, iout_code2_ua 3.39351 | noclock_iout met (<= 0.5 %); noclock_sel met (>= 1) |
| noclock | sf_highv | iout_dev_pct 0, sel_ok 1; iout_ua 3.92207, iout_code2_ua 3.92207 | noclock_iout met (<= 0.5 %); noclock_sel met (>= 1) |
| noclock | fs_lowv | iout_dev_pct 0.032, sel_ok 1; iout_ua 4.13805, iout_code2_ua 4.13938 | noclock_iout met (<= 0.5 %); noclock_sel met (>= 1) |
| func | ss_cold | ok 1; code 3, iout_ua 3.60541, idd_ua 10.5617 | function met (>= 1) |
| func | ff_hot_lowv | ok 1; code 1, iout_ua 4.62903, idd_ua 13.0627 | function met (>= 1) |
| func | ss_rclow | ok 1; code 3, iout_ua 4.88921, idd_ua 14.2977 | function met (>= 1) |
| func | ff_rchigh | ok 1; code 1, iout_ua 3.406, idd_ua 9.67449 | function met (>= 1) |
| func | sf_highv | ok 1; code 1, iout_ua 3.93614, idd_ua 11.16 | function met (>= 1) |
| func | fs_lowv | ok 1; code 3, iout_ua 4.11944, idd_ua 12.0911 | function met (>= 1) |
| drift | ss_cold | tc_ppm 16.713, ratio 0.6331, table_step 0; code 3, tc_typical_code_ppm 26.401, vs_margin_mv 27.954 | drift met (<= 250 ppm/C); drift_ratio met (<= 0.7); code_table met (<= 0 steps) |
| drift | ff_hot_lowv | tc_ppm 10.401, ratio 0.3567, table_step 0; code 1, tc_typical_code_ppm 29.159, vs_margin_mv -9.551 | drift met (<= 250 ppm/C); drift_ratio met (<= 0.7); code_table met (<= 0 steps) |
| drift | ss_rclow | tc_ppm 17.87, ratio 1.3135, table_step 0; code 3, tc_typical_code_ppm 13.605, vs_margin_mv 47.317 | drift met (<= 250 ppm/C); drift_ratio **missed** (<= 0.7); code_table met (<= 0 steps) |
| drift | ff_rchigh | tc_ppm 19.525, ratio 1.2499, table_step 0; code 1, tc_typical_code_ppm 15.621, vs_margin_mv -34.66 | drift met (<= 250 ppm/C); drift_ratio **missed** (<= 0.7); code_table met (<= 0 steps) |
| drift | sf_highv | tc_ppm 21.373, table_step 0; ratio 0.5246, code 1, tc_typical_code_ppm 40.738, vs_margin_mv -47.78 | drift met (<= 250 ppm/C); code_table met (<= 0 steps) |
| drift | fs_lowv | tc_ppm 23.091, table_step 0; ratio 0.7236, code 3, tc_typical_code_ppm 31.913, vs_margin_mv -42.244 | drift met (<= 250 ppm/C); code_table met (<= 0 steps) |

## Drift at every code

The held circuit (SEL held at one code, EN low, output into 0.9 V) swept from -40 to 85 C at each code, by benches/drift.py's own sweep with the model header and cells of the crossing's drift run, at the crossing's supply; box method, ppm/C. Latched: the code that the drift run's start-up latched; table: model/code_table.csv's code for the process.

| crossing | latched | table | code 0 | code 1 | code 2 | code 3 | code 4 | least at |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 3 | 3 | 75.5 | 38.8 | 26.4 | **16.7** | 94.6 | code 3 |
| ff_hot_lowv | 1 | 1 | 43.8 | **10.4** | 29.2 | 44.6 | 180.0 | code 1 |
| ss_rclow | 3 | 3 | 47.7 | 17.6 | 13.6 | **17.9** | 121.9 | code 2 |
| ff_rchigh | 1 | 1 | 74.5 | **19.5** | 15.6 | 26.4 | 170.6 | code 2 |
| sf_highv | 1 | 1 | 47.0 | **21.4** | 40.7 | 58.7 | 212.2 | code 1 |
| fs_lowv | 3 | 3 | 71.6 | 42.9 | 31.9 | **23.1** | 84.1 | code 3 |

## Rows missed and runs failed

- drift_ratio missed at ss_rclow (ss, res/cap low, 1.5 V, -40 C): ratio = 1.3135 against <= 0.7 (bench drift).
- drift_ratio missed at ff_rchigh (ff, res/cap high, 1.95 V, 85 C): ratio = 1.2499 against <= 0.7 (bench drift).

Full figures: `crossings.csv`.

<!-- hand-written below -->
## Reading (the run above)

Figures are from the schematic, `make crossings` on the tree named above (the sensor with the pfet
follower and npn diode, the taps at about 0, 90, 115, 135 and 287 mV, the PG unit as a series pair).
The run before it (tree e1317b6, the npn sensor and the single PG unit) is in git history.

- Every block works at every crossing: the function row holds everywhere; the body loop never
  reaches unity gain; the comparators trip within 0.087 mV; T4 sags at most 0.57 mV at 85 C; the
  output mirror holds its current within 0.2 % over 0.6 to 1.2 V; the no-clock mode holds the code-2
  current within 0.041 %; and the drift row holds (23.1 ppm/C at most, fs_lowv, against 250).
- **The passives crossings still miss their nearest tap, by one code each** (drift_ratio missed at
  both; before: one to two codes): ss with res/cap low latches 3 and drifts 17.9 ppm/C where code 2
  gives 13.6 (ratio 1.31, was 1.71); ff with res/cap high latches 1 and drifts 19.5 where code 2 gives
  15.6 (ratio 1.25, was 3.75). Both stay within 25 ppm/C. Cause: the sensor follows the res_high_po
  sheet with the wrong sign (VS - TH2: -80 mV per unit dRs/Rs against the law's +85 mV of b*,
  records/sensorsweep), since every current in the part is set by the same sheet and every other kit
  resistor moves with it in the corner files. Listed in signoff/pending (crossings-passives).
- ss at its corner (ss_cold) drifts 16.7 ppm/C at code 3 on the schematic (26.4 at code 2; the
  extracted core gives 14.4).
