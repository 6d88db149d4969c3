# Crossings: each block's shortest bench at the crossings (schematic)

Made by `records/crossings/crossings.py` (`make crossings`, outside CI) on tree 3c2d288, from the schematic netlists in build/cells: every figure below comes from the schematic, in one `signoff sim` run per bench and crossing, each once, with no mismatch:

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
| outmirror | ss_cold | iout_swing_pct 0.0500619; iout_ua 3.57158 | outmirror_swing met (<= 1 %) |
| outmirror | ff_hot_lowv | iout_swing_pct 0.497383; iout_ua 4.55283 | outmirror_swing met (<= 1 %) |
| outmirror | ss_rclow | iout_swing_pct 0.065495; iout_ua 4.84617 | outmirror_swing met (<= 1 %) |
| outmirror | ff_rchigh | iout_swing_pct 0.00676617; iout_ua 3.35493 | outmirror_swing met (<= 1 %) |
| outmirror | sf_highv | iout_swing_pct 0.00593618; iout_ua 3.87454 | outmirror_swing met (<= 1 %) |
| outmirror | fs_lowv | iout_swing_pct 0.0861493; iout_ua 4.09057 | outmirror_swing met (<= 1 %) |
| comp | ss_cold | trip_worst_mv 0.0786614, trip_resolution_mv 0.001; the 16 trips 0.0308 to 0.0787 mV | comp_trip met (<= 1 mV); comp_resolution met (<= 0.01 mV) |
| comp | ff_hot_lowv | trip_worst_mv 0.0754974, trip_resolution_mv 0.001; the 16 trips 0.0340 to 0.0755 mV | comp_trip met (<= 1 mV); comp_resolution met (<= 0.01 mV) |
| comp | ss_rclow | trip_worst_mv 0.0724917, trip_resolution_mv 0.001; the 16 trips 0.0296 to 0.0725 mV | comp_trip met (<= 1 mV); comp_resolution met (<= 0.01 mV) |
| comp | ff_rchigh | trip_worst_mv 0.0820206, trip_resolution_mv 0.001; the 16 trips 0.0347 to 0.0820 mV | comp_trip met (<= 1 mV); comp_resolution met (<= 0.01 mV) |
| comp | sf_highv | trip_worst_mv 0.0764505, trip_resolution_mv 0.001; the 16 trips 0.0299 to 0.0765 mV | comp_trip met (<= 1 mV); comp_resolution met (<= 0.01 mV) |
| comp | fs_lowv | trip_worst_mv 0.0795025, trip_resolution_mv 0.001; the 16 trips 0.0355 to 0.0795 mV | comp_trip met (<= 1 mV); comp_resolution met (<= 0.01 mV) |
| loop | ss_cold | pm_deg 180; gm_db 15.369, worst_code 4, worst_temp 85, peak_gain_db -15.341 | loop_pm met (>= 45 deg) |
| loop | ff_hot_lowv | pm_deg 180; gm_db 15.275, worst_code 4, worst_temp 85, peak_gain_db -15.251 | loop_pm met (>= 45 deg) |
| loop | ss_rclow | pm_deg 180; gm_db 15.378, worst_code 4, worst_temp -40, peak_gain_db -15.366 | loop_pm met (>= 45 deg) |
| loop | ff_rchigh | pm_deg 180; gm_db 14.913, worst_code 4, worst_temp 85, peak_gain_db -14.886 | loop_pm met (>= 45 deg) |
| loop | sf_highv | pm_deg 180; gm_db 14.368, worst_code 4, worst_temp -40, peak_gain_db -14.36 | loop_pm met (>= 45 deg) |
| loop | fs_lowv | pm_deg 180; gm_db 15.875, worst_code 4, worst_temp 85, peak_gain_db -15.851 | loop_pm met (>= 45 deg) |
| f7 | ss_cold | t4_sag_mv 0.7949; i_body_code4_na 32.059, r_t4_kohm 24.794, t4_sag_bound_mv 17.5557 | ladder_f7 met (<= 1 mV) |
| f7 | ff_hot_lowv | t4_sag_mv 0.6268; i_body_code4_na 31.002, r_t4_kohm 20.218, t4_sag_bound_mv 14.9308 | ladder_f7 met (<= 1 mV) |
| f7 | ss_rclow | t4_sag_mv 0.6966; i_body_code4_na 37.536, r_t4_kohm 18.558, t4_sag_bound_mv 16.3855 | ladder_f7 met (<= 1 mV) |
| f7 | ff_rchigh | t4_sag_mv 0.8653; i_body_code4_na 32.814, r_t4_kohm 26.368, t4_sag_bound_mv 18.3161 | ladder_f7 met (<= 1 mV) |
| f7 | sf_highv | t4_sag_mv 0.8713; i_body_code4_na 39.358, r_t4_kohm 22.138, t4_sag_bound_mv 18.5648 | ladder_f7 met (<= 1 mV) |
| f7 | fs_lowv | t4_sag_mv 0.6861; i_body_code4_na 30.063, r_t4_kohm 22.822, t4_sag_bound_mv 16.0293 | ladder_f7 met (<= 1 mV) |
| noclock | ss_cold | iout_dev_pct 0.0575, sel_ok 1; iout_ua 3.57044, iout_code2_ua 3.57158 | noclock_iout met (<= 0.5 %); noclock_sel met (>= 1) |
| noclock | ff_hot_lowv | iout_dev_pct 0, sel_ok 1; iout_ua 4.55283, iout_code2_ua 4.55283 | noclock_iout met (<= 0.5 %); noclock_sel met (>= 1) |
| noclock | ss_rclow | iout_dev_pct 0.0297, sel_ok 1; iout_ua 4.84475, iout_code2_ua 4.84618 | noclock_iout met (<= 0.5 %); noclock_sel met (>= 1) |
| noclock | ff_rchigh | iout_dev_pct 0.0001, sel_ok 1; iout_ua 3.35492, iout_code2_ua 3.35492 | noclock_iout met (<= 0.5 %); noclock_sel met (>= 1) |
| noclock | sf_highv | iout_dev_pct 0, sel_ok 1; iout_ua 3.87454, iout_code2_ua 3.87454 | noclock_iout met (<= 0.5 %); noclock_sel met (>= 1) |
| noclock | fs_lowv | iout_dev_pct 0.024, sel_ok 1; iout_ua 4.08959, iout_code2_ua 4.09057 | noclock_iout met (<= 0.5 %); noclock_sel met (>= 1) |
| func | ss_cold | ok 1; code 3, iout_ua 3.52599, idd_ua 10.127 | function met (>= 1) |
| func | ff_hot_lowv | ok 1; code 1, iout_ua 4.59732, idd_ua 12.9657 | function met (>= 1) |
| func | ss_rclow | ok 1; code 4, iout_ua 4.658, idd_ua 13.3484 | function met (>= 1) |
| func | ff_rchigh | ok 1; code 0, iout_ua 3.4142, idd_ua 9.74025 | function met (>= 1) |
| func | sf_highv | ok 1; code 0, iout_ua 3.9443, idd_ua 11.3158 | function met (>= 1) |
| func | fs_lowv | ok 1; code 4, iout_ua 3.94179, idd_ua 11.1911 | function met (>= 1) |
| drift | ss_cold | tc_ppm 7.797, ratio 0.3709, table_step 0; code 3, tc_typical_code_ppm 21.025, vs_margin_mv -6.503 | drift met (<= 250 ppm/C); drift_ratio met (<= 0.7); code_table met (<= 0 steps) |
| drift | ff_hot_lowv | tc_ppm 4.451, ratio 0.1541, table_step 0; code 1, tc_typical_code_ppm 28.884, vs_margin_mv -13.341 | drift met (<= 250 ppm/C); drift_ratio met (<= 0.7); code_table met (<= 0 steps) |
| drift | ss_rclow | tc_ppm 80.416, ratio 4.8832, table_step 1; code 4, tc_typical_code_ppm 16.468, vs_margin_mv 6.67 | drift met (<= 250 ppm/C); drift_ratio **missed** (<= 0.7); code_table **missed** (<= 0 steps) |
| drift | ff_rchigh | tc_ppm 39.03, ratio 1.6827, table_step 1; code 0, tc_typical_code_ppm 23.195, vs_margin_mv -12.198 | drift met (<= 250 ppm/C); drift_ratio **missed** (<= 0.7); code_table **missed** (<= 0 steps) |
| drift | sf_highv | tc_ppm 21.885, table_step 0; ratio 0.4832, code 0, tc_typical_code_ppm 45.288, vs_margin_mv -15.292 | drift met (<= 250 ppm/C); code_table met (<= 0 steps) |
| drift | fs_lowv | tc_ppm 31.307, table_step 0; ratio 1.0648, code 4, tc_typical_code_ppm 29.402, vs_margin_mv 20.741 | drift met (<= 250 ppm/C); code_table met (<= 0 steps) |

## Drift at every code

The held circuit (SEL held at one code, EN low, output into 0.9 V) swept from -40 to 85 C at each code, by benches/drift.py's own sweep with the model header and cells of the crossing's drift run, at the crossing's supply; box method, ppm/C. Latched: the code that the drift run's start-up latched; table: model/code_table.csv's code for the process.

| crossing | latched | table | code 0 | code 1 | code 2 | code 3 | code 4 | least at |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 3 | 3 | 46.7 | 37.3 | 21.0 | **7.8** | 52.9 | code 3 |
| ff_hot_lowv | 1 | 1 | 14.4 | **4.5** | 28.9 | 60.8 | 125.6 | code 1 |
| ss_rclow | 4 | 3 | 25.4 | 17.3 | 16.5 | 34.7 | **80.4** | code 2 |
| ff_rchigh | 0 | 1 | **39.0** | 23.9 | 23.2 | 54.7 | 125.2 | code 2 |
| sf_highv | 0 | 0 | **21.9** | 15.9 | 45.3 | 91.2 | 172.7 | code 1 |
| fs_lowv | 4 | 4 | 46.5 | 41.0 | 29.4 | 13.0 | **31.3** | code 3 |

## Rows missed and runs failed

- drift_ratio missed at ss_rclow (ss, res/cap low, 1.5 V, -40 C): ratio = 4.8832 against <= 0.7 (bench drift).
- code_table missed at ss_rclow (ss, res/cap low, 1.5 V, -40 C): table_step = 1 steps against <= 0 steps (bench drift).
- drift_ratio missed at ff_rchigh (ff, res/cap high, 1.95 V, 85 C): ratio = 1.6827 against <= 0.7 (bench drift).
- code_table missed at ff_rchigh (ff, res/cap high, 1.95 V, 85 C): table_step = 1 steps against <= 0 steps (bench drift).

Full figures: `crossings.csv`.

<!-- hand-written below -->
## Reading (tree 3c2d288, the run above)

Figures are from the schematic, `make crossings` on tree 3c2d288; T4 (t4_mv) and the output current
at code 2 (iout_code2_ua) come from the f7 and noclock runs in build/crossings of that run.

- Every block works at every crossing: the function row holds everywhere, the no-clock mode holds
  the code-2 current within 0.06 %, the body loop never reaches unity gain (gain margin 14.4 dB at
  least, sf_highv), the comparators trip within 0.082 mV, T4 sags at most 0.87 mV at 85 C (sf_highv),
  and the binding drift row holds (80.4 ppm/C at most, ss_rclow, against 250).
- **The code table misses at the two passives crossings, one step each, and drift_ratio with it:**
  ss_rclow latches 4 (table 3), ff_rchigh latches 0 (table 1). The drift at every code shows that
  the least drift moves the other way: to code 2 at both. So the latched code lies two codes from
  the best one, and the calibrated drift is worse than at code 2 (80.4 against 16.5 ppm/C at
  ss_rclow, 39.0 against 23.2 at ff_rchigh; ratios 4.88 and 1.68 against 0.7).
  Likely cause, sensor side: VS = I Rs + 2 VGS(lvt) - VBE is compared with thresholds I R of the
  ladder. The product I R hardly moves with the resistor corner (T4 at 85 C: 293.0 mV at ss_cold,
  300.0 mV at ss_rclow), so the core current goes nearly as 1/R: 3.572 uA at ss_cold against
  4.846 uA at ss_rclow (+36 %), 3.355 uA at ff_rchigh against 4.553 uA at ff_hot_lowv (-26 %).
  The 2 VGS - VBE part of VS is not ratioed to R and follows ln(I): about (2n - 1) VT ln(I ratio),
  +10 mV at ss_rclow (-40 C) and -15 mV at ff_rchigh (85 C) with n = 1.3. The record sees the nearest
  margin move from -6.5 mV (ss_cold, TH4) to +6.7 mV (ss_rclow, TH4), and to -12.2 mV at ff_rchigh
  (TH1), against the ff corner's +15.3 mV at 85 C in the sensor sweep record: a third to most of a
  32 mV step, enough to cross one threshold in each case.
  Likely cause, core side: the exponential share grows as exp((I R3 - VTH)/nVT); with I R3 a
  little higher at low resistors (the 2.4 % of T4 above), the share is larger and needs less
  forward bias, and the other way at high resistors. Neither cause was tested apart here.
- Near a limit: the output mirror's swing at ff_hot_lowv is 0.497 % (limit 1 %; 0.006 to 0.086 %
  elsewhere). A hand run of that crossing's kept deck with the current read at 0.6, 1.0, 1.1 and
  1.2 V gave 4.5534, 4.5528, 4.5477 and 4.5308 uA: the loss sits above IOUT = 1.0 V, where 1.5 V
  leaves the cascode and mirror too little headroom.
- Not rows, read from the drift at every code: at sf_highv and fs_lowv the latched code is the
  table's, but the least drift lies one code away (sf_highv: 21.9 at code 0, 15.9 at code 1;
  fs_lowv: 31.3 at code 4, 13.0 at code 3): the supply moves the optimum.
- ss_cold is the specification's ss corner itself; its figures are this tree's ss figures
  (drift 7.8 ppm/C, ratio 0.371, code 3).
