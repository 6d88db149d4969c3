# Crossings: each block's shortest bench at the crossings (schematic)

Made by `records/crossings/crossings.py` (`make crossings`, outside CI) on tree e1317b6, from the schematic netlists in build/cells: every figure below comes from the schematic, in one `signoff sim` run per bench and crossing, each once, with no mismatch:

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
| outmirror | ss_cold | iout_swing_pct 0.0450448; iout_ua 3.62972 | outmirror_swing met (<= 1 %) |
| outmirror | ff_hot_lowv | iout_swing_pct 0.35936; iout_ua 4.62433 | outmirror_swing met (<= 1 %) |
| outmirror | ss_rclow | iout_swing_pct 0.0531208; iout_ua 4.92274 | outmirror_swing met (<= 1 %) |
| outmirror | ff_rchigh | iout_swing_pct 0.00381778; iout_ua 3.40512 | outmirror_swing met (<= 1 %) |
| outmirror | sf_highv | iout_swing_pct 0.00342967; iout_ua 3.93624 | outmirror_swing met (<= 1 %) |
| outmirror | fs_lowv | iout_swing_pct 0.0902374; iout_ua 4.15017 | outmirror_swing met (<= 1 %) |
| comp | ss_cold | trip_worst_mv 0.0754803, trip_resolution_mv 0.001; the 16 trips 0.0305 to 0.0755 mV | comp_trip met (<= 1 mV); comp_resolution met (<= 0.01 mV) |
| comp | ff_hot_lowv | trip_worst_mv 0.0711191, trip_resolution_mv 0.001; the 16 trips 0.0335 to 0.0711 mV | comp_trip met (<= 1 mV); comp_resolution met (<= 0.01 mV) |
| comp | ss_rclow | trip_worst_mv 0.0694951, trip_resolution_mv 0.001; the 16 trips 0.0291 to 0.0695 mV | comp_trip met (<= 1 mV); comp_resolution met (<= 0.01 mV) |
| comp | ff_rchigh | trip_worst_mv 0.0775005, trip_resolution_mv 0.001; the 16 trips 0.0345 to 0.0775 mV | comp_trip met (<= 1 mV); comp_resolution met (<= 0.01 mV) |
| comp | sf_highv | trip_worst_mv 0.0736581, trip_resolution_mv 0.001; the 16 trips 0.0295 to 0.0737 mV | comp_trip met (<= 1 mV); comp_resolution met (<= 0.01 mV) |
| comp | fs_lowv | trip_worst_mv 0.0744111, trip_resolution_mv 0.001; the 16 trips 0.0345 to 0.0744 mV | comp_trip met (<= 1 mV); comp_resolution met (<= 0.01 mV) |
| loop | ss_cold | pm_deg 180; gm_db 13.794, worst_code 4, worst_temp -40, peak_gain_db -13.778 | loop_pm met (>= 45 deg) |
| loop | ff_hot_lowv | pm_deg 180; gm_db 13.528, worst_code 4, worst_temp -40, peak_gain_db -13.517 | loop_pm met (>= 45 deg) |
| loop | ss_rclow | pm_deg 180; gm_db 13.953, worst_code 4, worst_temp -40, peak_gain_db -13.934 | loop_pm met (>= 45 deg) |
| loop | ff_rchigh | pm_deg 180; gm_db 13.028, worst_code 4, worst_temp -40, peak_gain_db -13.028 | loop_pm met (>= 45 deg) |
| loop | sf_highv | pm_deg 180; gm_db 13.039, worst_code 4, worst_temp -40, peak_gain_db -13.03 | loop_pm met (>= 45 deg) |
| loop | fs_lowv | pm_deg 180; gm_db 13.941, worst_code 4, worst_temp -40, peak_gain_db -13.929 | loop_pm met (>= 45 deg) |
| f7 | ss_cold | t4_sag_mv 0.6473; i_body_code4_na 26.193, r_t4_kohm 24.712, t4_sag_bound_mv 17.732 | ladder_f7 met (<= 1 mV) |
| f7 | ff_hot_lowv | t4_sag_mv 0.5797; i_body_code4_na 29.276, r_t4_kohm 19.802, t4_sag_bound_mv 16.4615 | ladder_f7 met (<= 1 mV) |
| f7 | ss_rclow | t4_sag_mv 0.5558; i_body_code4_na 29.973, r_t4_kohm 18.544, t4_sag_bound_mv 16.3585 | ladder_f7 met (<= 1 mV) |
| f7 | ff_rchigh | t4_sag_mv 0.8048; i_body_code4_na 31.185, r_t4_kohm 25.808, t4_sag_bound_mv 20.0868 | ladder_f7 met (<= 1 mV) |
| f7 | sf_highv | t4_sag_mv 0.6501; i_body_code4_na 29.049, r_t4_kohm 22.38, t4_sag_bound_mv 17.5358 | ladder_f7 met (<= 1 mV) |
| f7 | fs_lowv | t4_sag_mv 0.689; i_body_code4_na 31.232, r_t4_kohm 22.06, t4_sag_bound_mv 18.7481 | ladder_f7 met (<= 1 mV) |
| noclock | ss_cold | iout_dev_pct 0.0392, sel_ok 1; iout_ua 3.62829, iout_code2_ua 3.62972 | noclock_iout met (<= 0.5 %); noclock_sel met (>= 1) |
| noclock | ff_hot_lowv | iout_dev_pct 0, sel_ok 1; iout_ua 4.62433, iout_code2_ua 4.62433 | noclock_iout met (<= 0.5 %); noclock_sel met (>= 1) |
| noclock | ss_rclow | iout_dev_pct 0.4044, sel_ok 1; iout_ua 4.92096, iout_code2_ua 4.92274 | noclock_iout met (<= 0.5 %); noclock_sel met (>= 1) |
| noclock | ff_rchigh | iout_dev_pct 0, sel_ok 1; iout_ua 3.40512, iout_code2_ua 3.40512 | noclock_iout met (<= 0.5 %); noclock_sel met (>= 1) |
| noclock | sf_highv | iout_dev_pct 0, sel_ok 1; iout_ua 3.93624, iout_code2_ua 3.93624 | noclock_iout met (<= 0.5 %); noclock_sel met (>= 1) |
| noclock | fs_lowv | iout_dev_pct 0.0305, sel_ok 1; iout_ua 4.1489, iout_code2_ua 4.15016 | noclock_iout met (<= 0.5 %); noclock_sel met (>= 1) |
| func | ss_cold | ok 1; code 3, iout_ua 3.59758, idd_ua 10.554 | function met (>= 1) |
| func | ff_hot_lowv | ok 1; code 1, iout_ua 4.65109, idd_ua 13.2247 | function met (>= 1) |
| func | ss_rclow | ok 1; code 3, iout_ua 4.87993, idd_ua 14.2357 | function met (>= 1) |
| func | ff_rchigh | ok 1; code 0, iout_ua 3.46594, idd_ua 9.98636 | function met (>= 1) |
| func | sf_highv | ok 1; code 0, iout_ua 4.00464, idd_ua 11.508 | function met (>= 1) |
| func | fs_lowv | ok 1; code 4, iout_ua 3.97498, idd_ua 11.661 | function met (>= 1) |
| drift | ss_cold | tc_ppm 10.028, ratio 0.4503, table_step 0; code 3, tc_typical_code_ppm 22.272, vs_margin_mv -15.323 | drift met (<= 250 ppm/C); drift_ratio met (<= 0.7); code_table met (<= 0 steps) |
| drift | ff_hot_lowv | tc_ppm 6.988, ratio 0.2287, table_step 0; code 1, tc_typical_code_ppm 30.556, vs_margin_mv 12.914 | drift met (<= 250 ppm/C); drift_ratio met (<= 0.7); code_table met (<= 0 steps) |
| drift | ss_rclow | tc_ppm 31.293, ratio 1.7126, table_step 0; code 3, tc_typical_code_ppm 18.273, vs_margin_mv -2.344 | drift met (<= 250 ppm/C); drift_ratio **missed** (<= 0.7); code_table met (<= 0 steps) |
| drift | ff_rchigh | tc_ppm 66.434, ratio 3.7452, table_step 1; code 0, tc_typical_code_ppm 17.738, vs_margin_mv -13.128 | drift met (<= 250 ppm/C); drift_ratio **missed** (<= 0.7); code_table **missed** (<= 0 steps) |
| drift | sf_highv | tc_ppm 38.865, table_step 0; ratio 0.9412, code 0, tc_typical_code_ppm 41.291, vs_margin_mv -16.979 | drift met (<= 250 ppm/C); code_table met (<= 0 steps) |
| drift | fs_lowv | tc_ppm 71.956, table_step 0; ratio 2.3977, code 4, tc_typical_code_ppm 30.01, vs_margin_mv 6.645 | drift met (<= 250 ppm/C); code_table met (<= 0 steps) |

## Drift at every code

The held circuit (SEL held at one code, EN low, output into 0.9 V) swept from -40 to 85 C at each code, by benches/drift.py's own sweep with the model header and cells of the crossing's drift run, at the crossing's supply; box method, ppm/C. Latched: the code that the drift run's start-up latched; table: model/code_table.csv's code for the process.

| crossing | latched | table | code 0 | code 1 | code 2 | code 3 | code 4 | least at |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 3 | 3 | 62.1 | 37.6 | 22.3 | **10.0** | 87.4 | code 3 |
| ff_hot_lowv | 1 | 1 | 31.5 | **7.0** | 30.6 | 57.1 | 165.7 | code 1 |
| ss_rclow | 3 | 3 | 37.1 | 17.3 | 18.3 | **31.3** | 112.7 | code 1 |
| ff_rchigh | 0 | 1 | **66.4** | 25.4 | 17.7 | 40.4 | 157.1 | code 2 |
| sf_highv | 0 | 0 | **38.9** | 18.1 | 41.3 | 73.7 | 200.6 | code 1 |
| fs_lowv | 4 | 4 | 61.4 | 43.1 | 30.0 | 15.3 | **72.0** | code 3 |

## Rows missed and runs failed

- drift_ratio missed at ss_rclow (ss, res/cap low, 1.5 V, -40 C): ratio = 1.7126 against <= 0.7 (bench drift).
- drift_ratio missed at ff_rchigh (ff, res/cap high, 1.95 V, 85 C): ratio = 3.7452 against <= 0.7 (bench drift).
- code_table missed at ff_rchigh (ff, res/cap high, 1.95 V, 85 C): table_step = 1 steps against <= 0 steps (bench drift).

Full figures: `crossings.csv`.

<!-- hand-written below -->
## Reading (tree e1317b6, the run above)

Figures are from the schematic, `make crossings` on tree e1317b6 (the run above). The ff corner's own
figures at 1.95 V, 85 C, res/cap low (vs_margin_mv 13.516, code-2 current 4.639 uA) come from
`signoff sim signoff/chebbiref.toml BENCH --corner ff` of benches drift and noclock on the same tree.

- Every block works at every crossing: the function row holds everywhere; the body loop never
  reaches unity gain (gain margin 13.0 dB at least, ff_rchigh and sf_highv); the comparators trip
  within 0.078 mV; T4 sags at most 0.80 mV at 85 C (ff_rchigh); the output mirror holds its current
  within 0.36 % over 0.6 to 1.2 V (ff_hot_lowv); and the binding drift row holds (72.0 ppm/C at most,
  fs_lowv, against 250).
- The no-clock mode holds the code-2 current within 0.04 % at five crossings, but within only
  0.40 % (row limit 0.5 %) at ss_rclow, in the window held in reset (90 to 100 us, EN high, the
  comparators on); 30 us after RST_N rose it is 0.036 %. There VS sits 2.3 mV under TH4
  (vs_margin_mv of the drift run), so comparator 4 works at a small overdrive while it is enabled;
  that this comparator disturbs PG and the output is a likely cause, not shown by a run.
- **The calibration picks the wrong tap at the two passives crossings** (drift_ratio missed at both,
  the code table by one step at ff_rchigh; these crossings are not rows of the specification, whose
  ss and ff corners carry high and low passives):
  ss_rclow latches 3, the table's code, and drifts 31.3 ppm/C, where code 2 gives 18.3 and code 1
  17.3 (ratio 1.71); ff_rchigh latches 0, a step under the table's 1, and drifts 66.4 ppm/C, where
  code 2 gives 17.7 (ratio 3.75). The resistor corner moves the best tap one to two codes (from code
  3 at ss_cold to code 1 at ss_rclow; from code 1 at ff_hot_lowv to code 2 at ff_rchigh), and the
  sensor moves the other way: against its own corner, the margin to the deciding threshold moves
  +13.0 mV at ss_rclow (-15.3 to -2.3 mV to TH4, towards code 4) and -26.6 mV at ff_rchigh (+13.5 to
  -13.1 mV to TH1, to code 0). Likely cause, sensor side: the thresholds and the I Rs part of VS are
  I x R of the core current, which goes nearly as 1/R (code-2 current 3.630 uA at ss_cold against
  4.923 uA at ss_rclow, 4.639 uA at ff against 3.405 uA at ff_rchigh), so they hardly move, while
  2 VGS - VBE follows ln(I) and carries the resistor corner with the sign the core does not want.
  Core side: the exponential share goes as exp((I R3 - VTH)/nVT), and I R3 is not exactly constant
  across the resistor corners. Neither cause was tested apart. Not mended: the sensor would need a
  term that follows the resistor corner with the opposite sign; listed in signoff/pending
  (crossings-passives).
