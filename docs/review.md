# chebbiref: review table

The faults found in the plan (design review F1 to F8, and a second review's cases S1 and S2), each
with the test or run that covers it and its result now. Results name the run that made them and
say whether they come from the schematic (all of them do: nothing is drawn or modelled yet).

| id | fault | covered by | result now |
|---|---|---|---|
| F1 | The lvt/svt threshold difference carries almost no corner signal; sf and fs were ordered the wrong way round. The signal must be the nfet_01v8 threshold at M1/M2's geometry, with at least 10 mV between neighbouring corners at the comparator input. | `make sensorsweep` (records/sensorsweep/); the drift row at sf and fs | RESULT_F1 |
| F2 | Thresholds follow res_high_po's temperature coefficient while VS was flat: a margin VS - THk must move under a quarter step from -40 to 85 C. | `make sensorsweep` (margins at -40/27/85 C); rows startup_code at -40 and 85 C | RESULT_F2 |
| F3 | Even 75 mV taps over-correct ss/ff and under-serve sf/fs: taps placed from a sweep; each corner's code at most 150 ppm/C, neighbours at most 250. | `make tapsweep` (records/tapsweep/); rows drift_ratio, drift | RESULT_F3 |
| F4 | The mismatch budget was spent before the ladder was counted: total sigma at the comparator input at most a quarter step, comparator sigma at most 1 mV. | `make sensorsweep` (40 fixed-seed samples at ss); row mismatch | RESULT_F4 |
| F5 | The comparator's trip point has a supply-dependent systematic offset (inverter trip against the OTA's balance level). | bench comp, row comp_trip (project's own): trip error at 1.5/1.95 V and -40/85 C | RESULT_F5 |
| F6 | The mismatch row's reference code could not fail. The corner's code comes from the committed model/code_table.csv; every plain drift run prints table_step, held to 0; each sample prints vs_margin_mv. | row code_table (project's own, drift.table_step = 0 at every corner); drift.vs_margin_mv in the mismatch samples | RESULT_F6 |
| F7 | Forward-biased body junctions load the top taps when hot. | `make tapsweep` (body current at 85 C); every MOS with ad/as/pd/ps; ladder impedance | RESULT_F7 |
| F8 | CI would not finish in 30 minutes. | transients end at READY plus the settling a row needs; sweeps as .dc with SEL held; CI wall time in the README | RESULT_F8 |
| S1 | Latch timing assumed RST_N released during the supply ramp (about cycle 4, VDD near 0.6 V), where flops cannot be relied on to reset; simulated RTL resets perfectly and hides it. | RST_N is specified asynchronous and held low until VDD reaches 1.5 V (rtl/chebbiref_seq.sv header, README); every whole-circuit bench releases it at cycle 12, after the 10 us ramp; the sequencer latches on clock edge 110 counted from the ramp's start, within cycle 115 | RESULT_S1 |
| S2 | settle_pct compared the output with the run's own last value, so a run ending near cycle 200 passes a slow tail. | bench startup: the final value is the operating point of the same circuit at the same temperature and supply with the latched SEL held and EN low; the deviation is judged from cycle 200 to the run's end (cycle 210) | RESULT_S2 |
