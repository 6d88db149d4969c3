# chebbiref: review table

The faults found in the plan (design review F1 to F8, and a second review's cases S1 and S2), and
the findings of the review of the landed project (R2, R4, R7, R8, R10), each with the test or run that
covers it and its result now. Results name the run that made them and
say whether they come from the schematic (all of them do: nothing is drawn or modelled yet).

| id | fault | covered by | result now |
|---|---|---|---|
| F1 | The lvt/svt threshold difference carries almost no corner signal; sf and fs were ordered the wrong way round. The signal must be the nfet_01v8 threshold at M1/M2's geometry, with at least 10 mV between neighbouring corners at the comparator input. | `make sensorsweep` (records/sensorsweep/); the drift row at sf and fs | Holds (`make sensorsweep` on this tree, schematic): VS at 27 C is 113.6, 149.2, 181.2, 212.6, 247.5 mV at sf, ff, tt, ss, fs (monotonic in the nfet shift); at the comparator that decides between them the neighbouring corners lie 23.1 (sf/ff, TH1), 32.0 (ff/tt, TH2), 33.8 (tt/ss, TH3) and 19.3 mV (ss/fs, TH4) apart at their worst temperatures; codes 0..4 in that order at -40/27/85 C. Drift bench (`signoff sim`, each corner, no mismatch): sf 43.2, fs 55.6 ppm/C. |
| F2 | Thresholds follow res_high_po's temperature coefficient while VS was flat: a margin VS - THk must move under a quarter step from -40 to 85 C. | `make sensorsweep` (margins at -40/27/85 C); rows startup_code at -40 and 85 C | Holds on the deciding margins (`make sensorsweep`, schematic): the margins to the two thresholds beside each corner move at most 0.20 step from -40 to 85 C (sf, TH1); over all four margins 0.28 step (ss against TH1, 9.2 mV, 80 mV from any decision; ff against TH4, 8.3 mV): the thresholds, I x R of a W=10 L=8 copy of the W=20 L=4 unit, fall about 6 % over temperature, and that spreads the four margins' movements (docs/design-notes.md). startup_code not rerun on this tree. |
| F3 | Even 75 mV taps over-correct ss/ff and under-serve sf/fs: taps placed from a sweep; each corner's code at most 150 ppm/C, neighbours at most 250. | `make tapsweep` (records/tapsweep/); rows drift_ratio, drift | Taps placed from the tap sweep on the whole held circuit (`make tapsweep` on this tree, schematic: 0, 103, 153, 202, 297 mV at 27 C, T1..T3 on the optima of ff, tt, ss); own codes 5.9 to 55.6 ppm/C, neighbours at most 57.1 (ss at code 4) in the sweep. Drift bench (`signoff sim`, no mismatch): tt 10.3, ss 7.7, ff 14.7, sf 43.2, fs 55.6 ppm/C; drift_ratio 0.343 at ss and 0.437 at ff (limit 0.7): met. |
| F4 | The mismatch budget was spent before the ladder was counted: total sigma at the comparator input at most a quarter step, comparator sigma at most 1 mV. | `make sensorsweep` (40 fixed-seed samples at ss); row mismatch | Holds (`make sensorsweep`, schematic): margin sigma at ss 2.5 to 3.2 mV (0.07 to 0.10 step), 40 of 40 correct codes; ss 15.2 mV (4.7 sigma) under TH4. Whole circuit (drift bench at ss, 40 seeds): 40 of 40 latch code 3. Comparator offset sigma 0.91 mV is from a trial run at tt not kept in the project. |
| F5 | The comparator's trip point has a supply-dependent systematic offset (inverter trip against the OTA's balance level). | bench comp, row comp_trip (project's own): trip error at 1.5/1.95 V and -40/85 C | Holds: trip error at most 0.070 mV at every corner (limit 1 mV, a tenth of the 10 mV step; the steps are 32 to 34 mV). |
| F6 | The mismatch row's reference code could not fail. The corner's code comes from the committed model/code_table.csv; every plain drift run prints table_step, held to 0; each sample prints vs_margin_mv. | row code_table (project's own, drift.table_step = 0 at every corner); drift.vs_margin_mv in the mismatch samples | Holds: code_table row 0 steps at all five corners; vs_margin_mv moves across the 40 samples (printed by every drift run). |
| F7 | Forward-biased body junctions load the top taps when hot. | `make tapsweep` (body current at 85 C); every MOS with ad/as/pd/ps; ladder impedance | Partly: every MOS has ad/as/pd/ps; the M1/M4/M2 sources sit on the inner (half-area) diffusion; the body current at 85 C and 0.3 V is 42 to 46 nA (records/tapsweep). No bench measures T4's sag at that current yet; in the ladder's own trial runs a 30 nA load moved T4 by 0.75 to 0.97 mV through the followers, so by proportion about 1.1 to 1.5 mV at 42 to 46 nA: the 1 mV budget is not met (signoff/pending, ladder-f7) |
| F8 | CI would not finish in 30 minutes. | transients end at READY plus the settling a row needs; sweeps as .dc with SEL held; CI wall time in the README | Holds: the function transient (300 us) takes about a minute and the drift start-up transient about 15 s; temperature and supply sweeps are .dc on the held circuit; the whole `.ci/run` took 329 to 357 s on 8 cores on clean clones (three runs) (README) |
| S1 | Latch timing assumed RST_N released during the supply ramp (about cycle 4, VDD near 0.6 V), where flops cannot be relied on to reset; simulated RTL resets perfectly and hides it. | RST_N is specified asynchronous and held low until VDD reaches 1.5 V (rtl/chebbiref_seq.sv header, README); every whole-circuit bench releases it at cycle 12, after the 10 us ramp; the sequencer latches on clock edge 110 counted from the ramp's start, within cycle 115 | Fixed: READY rises on clock edge 110 counted from the ramp's start at every corner and at -40 and 85 C (startup_latch; own row latch_deadline, at most 115). |
| S2 | settle_pct compared the output with the run's own last value, so a run ending near cycle 200 passes a slow tail. | bench startup: the final value is the operating point of the same circuit at the same temperature and supply with the latched SEL held and EN low; the deviation is judged from cycle 200 to the run's end (cycle 210) | Fixed: bench startup takes the final value from the held circuit's operating point; settle_pct 0.0004 to 0.0064 % (limit 2 %); the measure has a known-answer test (tests/test_bench_measures.py) in which a window 3 % off its final value reads 3 %, not its own 0.5 % spread. |
| R2 | A part that never sees a clock: with RST_N low from time zero and no clock edge, the co-simulated whole circuit left SEL, EN and READY at 0 V, the body on no tap, and IOUT at 3.67 uA against 3.94 uA at code 2 (tt), where the README promises the typical-code current. The RTL reset only on an edge of RST_N. | rtl/chebbiref_seq.sv (flops reset on the level of RST_N through an always_comb buffer; each output one flop through one gate with RST_N); tests/rtl/tb_chebbiref_seq.sv (reset held with no edge on RST_N or CLK, released with no clock edge, then clocked); bench noclock, rows noclock_iout (at most 0.5 %) and noclock_sel | Fixed. `make seqtest`: 0 failures, 16 codes, 167 checks passed (the RTL before the fix fails the new no-clock checks). Bench noclock (`signoff sim` once per corner on this tree, schematic): the output within 0.0001 % of the code-2 operating point at every corner, held in reset and 30 us after RST_N rose with no clock edge (3.9385, 3.4800, 4.5178, 3.7792, 4.0272 uA at tt, ss, ff, sf, fs); sel_ok 1 everywhere. With the RTL before the fix, tt: 7.25 % and sel_ok 0. |
| R4 | The sensor and thresholds were centred for the previous core: at ss, -40 C VS sat 6.5 mV under TH4 and 10 of 40 mismatch samples latched code 4 (0.29 V, ss's worst tap); and local mismatch of the core moved the drift far more than the corner: 8.8 to 227.7 ppm/C over the 40 samples at ss (sigma 44.5), 105 at code 3 and 228 at code 4, against the 250 ppm/C row. | records/mismatch (mismatch.py: each device group's mismatch scaled as if its area were 2 to 16 times, same seeds, held whole circuit at ss); cells/core_sch.py and cells/outmirror_sch.py (PG unit W=20 L=4); `make sensorsweep` (thresholds placed by rule, TH4 as far above ss as fs allows); `make tapsweep`; drift bench, row mismatch | Fixed on the schematic. The PG-unit pfets set the spread (output PG units, MR3, PT copy; records/mismatch); at W=20 L=4 the drift bench at ss (`signoff sim signoff/chebbiref.toml drift --corner ss`, 40 seeds, this tree) gives 6.0 to 100.1 ppm/C (sigma 20.0), all 40 at code 3, worst seed 31 (code 3, 100.1 ppm/C); row mismatch 1.0. ss sits 15.1 mV under TH4 at start-up (vs_margin_mv) and 15.2 mV in the sensor sweep, 4.7 sigma of its samples (3.23 mV); fs keeps 4.0 to 7.8 mV above TH4. Not fixed: the comparators recover slowly from the start-up overshoot (about 4 mV of effective shift towards the upper code at ss, -40 C), and fs's code 4 (55.6 ppm/C) is its worse tap (code 3: 4.4 in the tap sweep). |
| R7 | The body loop (body, core current, PG, ladder, follower gate RT, followers, taps, body switch) rang once (fs, -40 C, code 4) before the MOS capacitors on RT were added; its stability was shown at no other code or temperature. | bench loop: loop broken at the followers' gates in a copy of the ladder derived from the netlist, Middlebrook double injection on the held circuit, codes 0 to 4 at -40 and 85 C; row loop_pm (at least 45 degrees); known-answer tests tests/test_loopgain.py; planted fault tests/faults/ladder_mcc_on_vss.patch | Holds (`signoff sim` of bench loop at each corner on this tree, schematic): the loop gain never reaches unity at any corner, code or temperature, so pm_deg prints 180; its largest value is -13.1 dB (ff) to -13.7 dB (ss), at code 4 and -40 C: a gain margin of 13.1 to 13.7 dB (the larger PG unit adds gate capacitance on PG; before it, 14.5 to 15.4 dB). With the capacitors' gates on VSS (the planted fault, applied to a copy of this tree and run by hand at tt and fs) pm_deg is -39.3 and -39.0 degrees. |
| R8 | F7 had no bench: the sag of T4 under the well's forward-biased n+ junctions at 85 C was only estimated by proportion (1.1 to 1.5 mV). | bench f7 at 85 C: T4 loaded by one kit n+/p-well diode (diode_pw2nd_05v5, T4 to VSS) with the area and perimeter of every n+ diffusion of the nfets in the core's p-well, computed from the core's netlist (known-answer test tests/test_bench_derive.py); row ladder_f7 (at most 1 mV) | **Not met at fs** (`signoff sim` of bench f7 at each corner on this tree, 85 C, schematic): t4_sag_mv (the body's own current at code 4 through T4's output resistance) 0.90 (tt), 0.84 (ss), 0.90 (ff), 0.71 (sf), 1.08 mV (fs: 50.5 nA through 21.4 kOhm); the bound with every n+ diffusion of the well at 0 V (262 um2, 1844 um) is 15.4 to 21.0 mV. In signoff/pending with the fix it needs. |
| R10 | The comparator bench printed a trip error of 0.070 mV at every corner: its single 20 uV sweep put every trip at a step's middle, so row comp_trip judged the sweep's quantisation. | bench comp: a coarse sweep (50 uV steps) and a fine one (1 uV steps over 55 uV either side of the coarse crossing); the bench prints trip_resolution_mv, held by row comp_resolution (at most 0.01 mV) | Fixed (`signoff sim` once per corner on the tree before the PG unit and threshold change, schematic): trip error at most 0.0765 (tt), 0.0785 (ss), 0.0745 (ff), 0.0757 (sf), 0.0785 (fs) mV, resolved to 0.001 mV (limit 1 mV); rerun at tt on this tree: 0.0735 mV. |
