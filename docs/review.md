# chebbiref: review table

The faults found in the plan (design review F1 to F8, and a second review's cases S1 and S2), and
the findings of the review of the landed project (R1 to R10), the drawn core's rows (L1 to L4), and
the model, the sequencer's flow and the last planted faults (M1 to M3, Q1 to Q3), the third
design round's G9 and the findings of the calibration between the corners (C1 to C8), the
timer output and recalibration's G6 to G8, G10 and G11,
each with the test or run that covers it and its result. The rows F1 to Q3 give the results of tree
928e7b6 (the npn sensor, taps 0, 77.5, 115.3, 152.5, 295.1 mV, the single W=20 L=4 PG unit) unless
they name this tree; where the calibration work changed a figure, rows G9 and C1 to C8, the README
and the datasheet give the new one. Results name the run that made them and
say whether they come from the schematic or the extracted core (nothing is modelled yet). "Bench runs
on this tree" means `signoff sim signoff/chebbiref.toml BENCH --corner tt,ss,ff,sf,fs --samples 0`
of the benches named, each corner once, and for the mismatch row the drift bench at ss with its 40
seeds: since the core is drawn, these simulate the netlist extracted from its layout (core) with
the other blocks' schematics. The design records (tap sweep, sensor sweep, crossings, mismatch
study) ran on the schematic.

| id | fault | covered by | result now |
|---|---|---|---|
| F1 | The lvt/svt threshold difference carries almost no corner signal; sf and fs were ordered the wrong way round. The signal must be the nfet_01v8 threshold at M1/M2's geometry, with at least 10 mV between neighbouring corners at the comparator input. | `make sensorsweep` (records/sensorsweep/); the drift row at sf and fs | Holds (`make sensorsweep` on this tree, schematic): VS at 27 C is 116.3, 151.9, 183.9, 215.4, 250.3 mV at sf, ff, tt, ss, fs (monotonic in the nfet shift); at the comparator that decides between them the neighbouring corners lie 23.9 (sf/ff, TH1), 32.0 (ff/tt, TH2), 34.0 (tt/ss, TH3) and 19.1 mV (ss/fs, TH4) apart at their worst temperatures; codes 0..4 in that order at -40/27/85 C. Drift bench (bench runs on this tree): sf 22.5, fs 78.4 ppm/C. |
| F2 | Thresholds follow res_high_po's temperature coefficient while VS was flat: a margin VS - THk must move under a quarter step from -40 to 85 C. | `make sensorsweep` (margins at -40/27/85 C); rows startup_code at -40 and 85 C | Holds on the deciding margins (`make sensorsweep`, schematic): the margins to the two thresholds beside each corner move at most 0.19 step from -40 to 85 C (sf, TH1); over all four margins 0.27 step (ss against TH1, 8.8 mV, and ff against TH4, 9.0 mV, each 80 mV or more from any decision): the thresholds, I x R of a W=10 L=8 copy of the W=20 L=4 unit, fall about 6 % over temperature (signoff/pending, sensor-margins). startup_code (bench runs on this tree): 0 steps at every corner at -40 and 85 C. |
| F3 | Even 75 mV taps over-correct ss/ff and under-serve sf/fs: taps placed from a sweep; each corner's code at most 150 ppm/C, neighbours at most 250. | `make tapsweep` (records/tapsweep/); rows drift_ratio, drift | Taps placed from the tap sweep on the whole held circuit (`make tapsweep` on this tree, schematic: 0, 77.5, 115.3, 152.5, 295.1 mV at 27 C; T1 and T3 on the optima of ff and ss, T2 one node under tt's); own codes 8.9 to 78.4 ppm/C, neighbours at most 87.4 (ss at code 4). Drift bench (bench runs on this tree, extracted core): tt 9.3, ss 11.2, ff 10.4, sf 26.9, fs 85.0 ppm/C; drift_ratio 0.562 at ss and 0.449 at ff (limit 0.7): met (schematic: 0.450 and 0.342). |
| F4 | The mismatch budget was spent before the ladder was counted: total sigma at the comparator input at most a quarter step, comparator sigma at most 1 mV. | `make sensorsweep` (40 fixed-seed samples at ss); row mismatch | Holds (`make sensorsweep`, schematic): margin sigma at ss 2.36 to 2.62 mV (0.069 to 0.077 step), 40 of 40 correct codes; ss 15.3 mV (5.9 sigma) under TH4. Whole circuit (drift bench at ss, 40 seeds, this tree, extracted core): 40 of 40 latch code 3. Comparator offset sigma 0.91 mV is from a trial run at tt not kept in the project. |
| F5 | The comparator's trip point has a supply-dependent systematic offset (inverter trip against the OTA's balance level). | bench comp, row comp_trip (project's own): trip error at 1.5/1.95 V and -40/85 C | Holds (bench runs on this tree): trip error at most 0.0735 (tt), 0.0755 (ss), 0.0711 (ff), 0.0737 (sf), 0.0744 mV (fs), resolved to 0.001 mV (limit 1 mV, a tenth of the 10 mV step; the steps are 31 to 36 mV). |
| F6 | The mismatch row's reference code could not fail. The corner's code comes from the committed model/code_table.csv; every plain drift run prints table_step, held to 0; each sample prints vs_margin_mv. | row code_table (project's own, drift.table_step = 0 at every corner); drift.vs_margin_mv in the mismatch samples | Holds: code_table row 0 steps at all five corners; vs_margin_mv moves across the 40 samples (-7.0 to -18.5 mV to TH4 in 33 samples and +14.6 to +17.9 mV to TH3 in 7; bench runs on this tree, extracted core). At the crossing ff_rchigh (ff transistors, high resistors) the row misses by one step (records/crossings, R9). |
| F7 | Forward-biased body junctions load the top taps when hot. | every MOS with ad/as/pd/ps; the well's nfets with VSS on the inner diffusion; bench f7, row ladder_f7 (R8) | Holds (bench runs on this tree, 85 C, extracted core): the body draws 22.8 to 36.8 nA from T4 at code 4 and T4 sags 0.52 (sf) to 0.79 mV (fs), under the 1 mV budget; the drawn well holds 14.5 um2 of n+ at VSS, all on inner diffusions but MX's source (layout/core.tcl); on the schematic 0.55 to 0.82 mV, after the stack (M3A, M3B) and the trim MT went to nf=2 with VSS inside (docs/design-notes.md); at the crossings (schematic) at most 0.85 mV (records/crossings). |
| F8 | CI would not finish in 30 minutes. | transients end at READY plus the settling a row needs; sweeps as .dc with SEL held; CI wall time in the README | Holds: the function transient (300 us) takes about a minute and the drift start-up transient about 15 s; temperature and supply sweeps are .dc on the held circuit; the whole `.ci/run` wall time on a clean clone is in the README. |
| S1 | Latch timing assumed RST_N released during the supply ramp (about cycle 4, VDD near 0.6 V), where flops cannot be relied on to reset; simulated RTL resets perfectly and hides it. | RST_N is specified asynchronous and held low until VDD reaches 1.5 V (rtl/chebbiref_seq.sv header, README); every whole-circuit bench releases it at cycle 12, after the 10 us ramp; the sequencer latches on clock edge 110 counted from the ramp's start, within cycle 115 | Fixed: READY rises on clock edge 110 counted from the ramp's start at every corner and at -40 and 85 C (startup_latch; own row latch_deadline, at most 115; bench runs on this tree). |
| S2 | settle_pct compared the output with the run's own last value, so a run ending near cycle 200 passes a slow tail. | bench startup: the final value is the operating point of the same circuit at the same temperature and supply with the latched SEL held and EN low; the deviation is judged from cycle 200 to the run's end (cycle 210) | Fixed: bench startup takes the final value from the held circuit's operating point; settle_pct 0.0016 to 0.0568 % (limit 2 %; bench runs on this tree); the measure has a known-answer test (tests/test_bench_measures.py) in which a window 3 % off its final value reads 3 %, not its own 0.5 % spread. |
| R1 | drift_ratio: the body bias bought nothing (0.98 at ss, 1.01 at ff, limit 0.7, attempts 1 and 2): 90 % of each corner's drift was curvature, mostly res_high_po's tc2, and a corner's threshold shift changed the slope only through tc1. | Attempt 3 (cells/core.sch): an exponential share MX in the well on VG = I R3, drained through its own cascode into PX, with a CTAT trim MT into PT; `make tapsweep` on the whole held circuit (taps from the ladder, current through the output mirror), old and new core side by side in records/tapsweep/tapsweep.md; rows drift_ratio and drift | Met on the extracted core (bench runs on this tree): calibrated drift 11.2 ppm/C at ss against 20.0 at code 2 (ratio 0.562), 10.4 at ff against 23.2 (0.449); tt 9.3, sf 26.9 (code 2: 42.7), fs 85.0 (code 2: 28.1; fs's optimum lies between T3 and T4). On the schematic: 0.450 and 0.342. The previous core (schematic): 88.3 / 90.3 at ss, 63.5 / 62.9 at ff. Every other transistor row holds at every corner (bench runs on this tree). |
| R2 | A part that never sees a clock: with RST_N low from time zero and no clock edge, the co-simulated whole circuit left SEL, EN and READY at 0 V, the body on no tap, and IOUT at 3.67 uA against 3.94 uA at code 2 (tt), where the README promises the typical-code current. The RTL reset only on an edge of RST_N. | rtl/chebbiref_seq.sv (flops reset on the level of RST_N through an always_comb buffer; each output one flop through one gate with RST_N); tests/rtl/tb_chebbiref_seq.sv (reset held with no edge on RST_N or CLK, released with no clock edge, then clocked); bench noclock, rows noclock_iout (at most 0.5 %) and noclock_sel | Fixed. `make seqtest`: 0 failures, 16 codes, 167 checks passed (the RTL before the fix fails the new no-clock checks). Bench noclock (bench runs on this tree, schematic): the output within 0.04 % of the code-2 operating point at every corner, held in reset and 30 us after RST_N rose with no clock edge (0 at tt, ff and sf; 0.039 % at ss and 0.034 % at fs, both at -40 C, where MX's small share is still settling); sel_ok 1 everywhere. With the RTL before the fix, tt: 7.25 % and sel_ok 0. |
| R3 | Numerical noise in drift: with default tolerances the tap sweep's I(T) jumped 300 to 600 ppm between neighbouring temperature points, 1 to 4 ppm/C of box drift. | benches/wholecircuit.py SWEEP_OPTIONS and records/tapsweep at reltol 1e-5; the check in docs/design-notes.md (Tolerances of the drift sweeps) | Fixed: ten times tighter (1e-6) moves the drift by under 0.001 ppm/C at every corner where the operating point converges (the tap sweep's check decks, whole held circuit; at sf, code 0 the operating point fails at 1e-6, and the sweep's log checks stop on it). |
| R4 | The sensor and thresholds were centred for the previous core: at ss, -40 C VS sat 6.5 mV under TH4 and 10 of 40 mismatch samples latched code 4 (0.29 V, ss's worst tap); and local mismatch of the core moved the drift far more than the corner: 8.8 to 227.7 ppm/C over the 40 samples at ss (sigma 44.5), 105 at code 3 and 228 at code 4, against the 250 ppm/C row. | records/mismatch (mismatch.py: each device group's mismatch scaled as if its area were 2 to 16 times, same seeds, held whole circuit at ss); cells/core.sch and cells/outmirror.sch (PG unit W=20 L=4); `make sensorsweep` (thresholds placed by rule, TH4 as far above ss as fs allows); `make tapsweep`; drift bench, row mismatch | Fixed. The PG-unit pfets set the spread (output PG units, MR3, PT copy; records/mismatch, schematic); at W=20 L=4 the drift bench at ss (`signoff sim signoff/chebbiref.toml drift --corner ss`, 40 seeds, this tree, extracted core) gives 6.0 to 64.9 ppm/C (standard deviation 16.3), all 40 at code 3; worst sample seed 10 (64.9 ppm/C); the sample nearest a threshold, seed 16, sits 7.0 mV under TH4; row mismatch 1.0. On the schematic: 5.4 to 96.2 ppm/C, worst seed 31 (the extracted core draws each finger's mismatch on its own). ss sits 15.3 mV under TH4 at start-up (vs_margin_mv) and in the sensor sweep, 5.9 sigma of its samples (2.62 mV); fs keeps 3.8 to 8.1 mV above TH4. Not fixed: the comparators recover slowly from the start-up overshoot (about 4 mV of effective shift towards the upper code at ss, -40 C; signoff/pending, comp-recovery). |
| R5 | The well diode was the wrong device: diode_pw2nd_05v5 (n+ diffusion, about 1.35 fF/um2) in the core, not the p-well/deep n-well junction, and a drawn core has no such device, so LVS would fail. | spice/chebbiref_ana.spice: Xdpw, the kit's p-well/DNW card diode_pw2dn (as well_pw2dn, its series resistance removed by spice/well_diode.py, `make models`, on which ngspice cannot converge) beside the core instance, with the drawn p-well's area and perimeter (3137.6 um2, 224.06 um; first estimated at 4500 um2 and 270 um); the core cell holds drawn devices only | Fixed: every whole-circuit bench, record and the crossings carry the junction beside the core; the core's schematic and its extracted netlist have no diode, and LVS matches (signoff/core.toml). The records ran with the estimated well. The series-resistance trap and its fix are in docs/design-notes.md. |
| R6 | Resistor width: R1 and R2 used W = 1 um, not one of the kit's discrete p+ poly widths, which Magic's DRC does not check beyond the minimum. | cells/core.sch: R1 (19 units), R2 (2) and R3 (12) from one res_high_po unit W=0.69 L=78 (a kit width); the ladder's strings at W=0.35 (a kit width) | Fixed: every res_high_po in the project has a kit width (0.69 in the core, 0.35 in the ladder and sensor). |
| R7 | The body loop (body, core current, PG, ladder, follower gate RT, followers, taps, body switch) rang once (fs, -40 C, code 4) before the MOS capacitors on RT were added; its stability was shown at no other code or temperature. | bench loop: loop broken at the followers' gates in a copy of the ladder derived from the netlist, Middlebrook double injection on the held circuit, codes 0 to 4 at -40 and 85 C; row loop_pm (at least 45 degrees); known-answer tests tests/test_loopgain.py; planted fault tests/faults/ladder_mcc_on_vss.patch | Holds (bench runs on this tree, extracted core): the loop gain never reaches unity at any corner, code or temperature, so pm_deg prints 180; its largest value is -13.0 dB (ff) to -13.5 dB (ss), at code 4 and -40 C: a gain margin of 13.0 to 13.6 dB (schematic: 13.2 to 13.8 dB); at the crossings 13.0 dB at least (records/crossings). With the capacitors' gates on VSS (the planted fault, applied to a copy by signoff's fault check in the `.ci/run` of trees 1baf912 and ce26bf8) row loop_pm fails at every corner: -32.3 to -40.3 degrees; on tree 80d4b4d (the new taps and thresholds) at three of the five corners, down to -3.9 degrees at ff: still caught. |
| R8 | F7 had no bench: the sag of T4 under the well's forward-biased n+ junctions at 85 C was only estimated by proportion (1.1 to 1.5 mV). | bench f7 at 85 C: T4 loaded by one kit n+/p-well diode (diode_pw2nd_05v5, T4 to VSS) with the area and perimeter of every n+ diffusion of the nfets in the core's p-well, computed from the core's netlist (known-answer test tests/test_bench_derive.py); row ladder_f7 (at most 1 mV) | Met (bench runs on this tree, 85 C, extracted core): t4_sag_mv (the body's own current at code 4 through T4's output resistance) 0.66 (tt), 0.62 (ss), 0.66 (ff), 0.52 (sf), 0.79 mV (fs: 36.8 nA through 21.6 kOhm); on the schematic 0.55 to 0.82 mV; it was 1.08 mV at fs before the stack and trim went to nf=2 with VSS inside (docs/design-notes.md). The bound with every n+ diffusion of the well at 0 V (285 um2 and 2158 um as drawn, dummies included) is 17.1 to 23.2 mV, reported, not bound. |
| R9 | The crossings had not been run. | `make crossings` (records/crossings/crossings.py with its own configuration records/crossings/crossings.toml, outside CI): each block's shortest bench once at ss -40 C, ff 85 C at 1.5 V, ss with res/cap low, ff with res/cap high, sf at 1.95 V and fs at 1.5 V, results and failures in records/crossings | Run (`make crossings` on tree e1317b6, schematic; 42 runs). Every block works at every crossing: function met everywhere, loop gain margin 13.0 dB at least, comparator trip at most 0.078 mV, T4 sag at most 0.80 mV, drift at most 72.0 ppm/C (limit 250), no-clock deviation at most 0.40 % (ss_rclow, in reset with EN high; limit 0.5 %). **Missed at the two passives crossings, listed (signoff/pending, crossings-passives), not mended:** ss with res/cap low latches its table code 3 and drifts 31.3 ppm/C against 18.3 at code 2 (ratio 1.71; least at code 1, 17.3); ff with res/cap high latches 0, a step off the table, and drifts 66.4 against 17.7 at code 2 (ratio 3.75): the resistor corner moves the best tap by one to two codes while the sensor's margin moves the other way (+13.0 mV at ss_rclow, -26.6 mV at ff_rchigh). Analysis in records/crossings/crossings.md. |
| R10 | The comparator bench printed a trip error of 0.070 mV at every corner: its single 20 uV sweep put every trip at a step's middle, so row comp_trip judged the sweep's quantisation. | bench comp: a coarse sweep (50 uV steps) and a fine one (1 uV steps over 55 uV either side of the coarse crossing); the bench prints trip_resolution_mv, held by row comp_resolution (at most 0.01 mV) | Fixed (bench runs on this tree, extracted core): trip error at most 0.0735 (tt), 0.0755 (ss), 0.0711 (ff), 0.0737 (sf), 0.0744 (fs) mV, resolved to 0.001 mV (limit 1 mV). |
| L1 | The core had no layout: every row judged the schematic, with an estimated well and wire loads. | layout/core.tcl (one Magic Tcl script, `make layout`): the core and its five body switches; signoff/core.toml (kind analog): DRC with the kit's KLayout deck on one thread and Magic's full rules, LVS with Magic and Netgen, the extracted netlist, and row core_drift on the core alone (bench coredrift: the core at code 2, T2 at its 27 C value through the ladder's output resistance (42 kOhm), the selects through kit buffer cells, the output mirror's weights taken by plain kit pfet copies, -40 to 85 C, at most 250 ppm/C) | Done (`signoff run signoff/core.toml`, this tree): SIGNOFF PASS; DRC clean in both decks, LVS matches (89 devices and 16 ports; the four nfet dummies on VBODY, the two pfet dummies on VDD and the two dummy resistor bars are dropped as shorted); core_drift 37.7 (tt), 56.1 (ss), 19.7 (ff), 20.0 (sf), 59.2 (fs) ppm/C on the extracted core (`signoff sim signoff/core.toml coredrift`). Cell 101.77 x 85.75 um, 8727 um2 (budget 0.01 mm2); 1409 fF of wiring capacitance, 477 fF of it on VBODY. On this tree (the PG unit a series pair, C6): 115.85 x 105.75 um, 12251 um2, over the plan's budget; LVS 95 devices, 16 ports; core_drift 34.9 (tt), 55.4 (ss), 17.1 (ff), 18.5 (sf), 56.5 (fs) ppm/C (C7). |
| L2 | The drift rows are specified on the extracted core. | signoff/chebbiref.toml gives the core its layout key, so every whole-circuit row simulates the extracted core; the analog top drops VBODY's estimated load and carries the well junction with the drawn p-well's area and perimeter | Met (bench runs on this tree, extracted core): drift 9.3 to 85.0 ppm/C at every corner, drift_ratio 0.562 (ss) and 0.449 (ff), mismatch 40 of 40, line 0.25 to 0.89 %/V, every other row as in the README. The change from the schematic and its check are in docs/design-notes.md (Core layout). |
| L3 | Matching and junctions in the drawing: the ratio pair, the mirror and the resistors must match, and n+ in the raised well is a forward-biased junction. | layout/core.tcl: one isolated p-well in deep n-well (VBODY) with p+ ring and two tap rows; M1, eight M2 units, M4 and MT common-centroid in two rows with dummies whose terminals are all on VBODY; VSS and S on the inner diffusions; R1, R2 and R3 interdigitated over 33 bars of one 0.69 x 78 um unit, each resistor's centroid on the centre bar, a dummy bar at each end; the pfet mirror symmetric about MR3 with dummies on VDD; rings at VSS and VDD | Drawn as planned except the cascodes, which stand in one middle row between their units' drain tracks, and M1 and M4, 16.6 um above and below the M2 group's centroid (docs/design-notes.md says why). Not simulated: gradients (the kit's models carry none); the mismatch row draws each finger's mismatch. |
| L4 | A layout fault must be caught. | tests/faults/core_no_dnwell.patch (the deep n-well left out), planted by signoff's fault check in signoff/core.toml, fails = "lvs" | Caught (`signoff run signoff/core.toml`, this tree): LVS fails with the ports VBODY and VSS shorted through the substrate. |
| M1 | The model must hold the transistors' output current within 3 % over -40 to 85 C at every corner, with its parameters from block simulations at that corner and compared at the code the transistors latch. | bench model (benches/model.py, model/refmodel.py, model/fitparams.py): start-up to the latched code, the held circuit's temperature sweep, the model fitted from its own block simulations (benches/model_blocks.py), never from that sweep; row model; tests/test_model.py | Met (bench model on this tree, model against the extracted core at the latched code): err_pct 0.0513 (tt), 0.0448 (ss), 0.0693 (ff), 0.0399 (sf), 0.0583 (fs); the model's drift 7.3, 13.7, 7.2, 12.4, 16.0 ppm/C against the transistors' 8.2, 14.4, 7.9, 12.2, 17.2 (three recorded forms in docs/design-notes.md, Model; the series-pair unit in C7). |
| M2 | Records too long for CI use the model: yield over many samples, the code table over a continuum of threshold shifts, the untrimmed spread. | `make yield` (records/yield/) | Recorded (`make yield` on this tree, model): 10,000 of 10,000 samples within one step and 250 ppm/C; drift median 26.8, 99 % 100.8 ppm/C; untrimmed current 4.042 uA mean, sigma 4.54 %; code boundaries at -18, -6, +8 and +24 mV of nfet threshold shift; at ss the model's mismatch spread (standard deviation 19.8 ppm/C over 2000 samples) against the transistors' 16.3 over 40. |
| M3 | A planted circuit fault must move a figure of the model. | tests/faults/core_mt_short.patch (MT drawn at the cascodes' L = 1 um instead of 4 um in layout/core.tcl), fails = "spec:model" | Caught at every corner: err_pct 3.42 to 4.27 % (limit 3) in the clean-clone CI runs on 55e80a8 and 43588d7; on this tree 3.27 (fs) to 4.00 % (sf) (bench model on a copy with the patch applied; the CI run in the README). |
| Q1 | The sequencer must go through the kit's stock OpenROAD flow: routed with no violation, no negative slack at slow and fast corners with a 5 % derate. | bench flow (flow/, benches/flow.py): ORFS sky130hd with CORNERS slow fast, OpenSTA one corner a session; rows flow_violations, flow_setup, flow_hold | Met (bench flow on this tree, routed design): 0 violations, setup 4.99 ns (ss -40 C 1.44 V), hold 0.155 ns (ff -40 C 1.95 V). |
| Q2 | The flow's netlist must pass the sequencer's bench with the kit's cell models, with a reset held and no clock edge; the architecture's run mode gates the sequencer's clock. | bench flow's gate-level run (tests/rtl/tb_chebbiref_seq.sv with GATE_LEVEL on 6_final.v), rows flow_gl_bench and flow_gl_codes; the clock gate (docs/design-notes.md, Sequencer clock gate) | Met: 0 failures, 16 of 16 codes, the no-clock instance included; the SETTLE = 3 instance and the checks of inner flops by name run on the RTL only. Run-mode current 0.015 uA at ff -40 C 1.95 V (0.954 uA with the earlier clock enable). |
| Q3 | A planted logic fault must be caught. | tests/faults/seq_priority_decode.patch (the code decoded by the highest high comparator, not by the count of ones), fails = "spec:seq_bench" | Caught (`signoff run signoff/chebbiref.toml`, fault check): the patched bench prints failures = 34 (limit 0) and codes_checked = 5 (clean-clone CI runs on 55e80a8 and 43588d7). The first form of bench seq (`make -s seqtest`, which stops on a failed check) gave sign-off no value, so the fault was not caught; benches/seq.py mends it (docs/design-notes.md, Sequencer flow). |
| G9 | The calibration law would be tuned to nominal points while the core's mismatch moves the optimum by about a tap step. | the population budget on the model (records/yield, the law's yield over independent nfet, pfet and sheet draws with mismatch) and on the transistors (rows mismatch at ss and mismatch_fs, 40 seeds each); b* under mismatch from each sample's own fine tap sweep (records/processpoints, TAG_mismatch.csv); the PG unit at four times its area (records/mismatch) | Missed, listed (signoff/pending, design:population). The core's mismatch moves b* by a sigma of 46 to 50 mV on tree 7dc91d2 and 24.6 to 29.3 mV on this tree (20 samples at tt, ss27, fs27 each, `make processpoints`); the law's yield (records/yield/law_*.md, model) goes from median 27.5 and 90 % 61.2 ppm/C to 18.9 and 36.9 (budget 15 and 30), the median ratio to code 2 stays 1.00. The PG unit as two W=40 L=4 pfets in series took the drift bench's spread at ss from 6.0..64.9 ppm/C (sd 16.5) to 8.1..62.2 (sd 12.3) on this tree; medians 19.5 at ss, 22.4 at fs, 90 % 35.9 and 37.2 (`signoff sim signoff/chebbiref.toml drift --corner ss,fs`, 40 seeds each, extracted core; worst seed 39 at both); every seed latches code 3 at both corners (rows mismatch and mismatch_fs 1.0). |
| C1 | fs latched the 0.3 V end tap and drifted 85.0 ppm/C where code 3 gave 13.8: the thresholds sat between the corners' VS, not at the boundaries between the taps' optima. | thresholds at the sensor's reading of the boundaries b* = (T(k-1) + Tk)/2 (records/sensorsweep); code table from the law's nearest tap (model/code_table.csv: tt 2, ss 3, ff 1, sf 1, fs 3); own rows drift_ratio_skewed (sf, fs, at most 0.7) and mismatch_fs | Met (bench runs on this tree, extracted core): fs latches 3 and drifts 17.2 ppm/C against 27.6 at code 2 (ratio 0.624), sf latches 1 and drifts 17.1 against 36.9 (0.46); ss 14.4 (0.60), ff 9.6 (0.37), tt 8.2. |
| C2 | The best tap follows the nfet and pfet thresholds and the res_high_po sheet; VS followed the nfet alone (and the sheet with the wrong sign). | `make processpoints` (records/processpoints: 41 points mixed from the kit's corner deltas, benches/processpoint.py, each calibrated on the whole circuit, its drift at every code, b* from a 48-node tap sweep); model/law.py (the law's fit, tests/test_law.py); the sensor's pfet diode MPF beside an npn diode (cells/sensor.sch) | Law (tree 7dc91d2, extracted core, 33 points at 1.8 V, 27 C): b* = 126 + 1.62 dVthn + 0.209 dVthp + 89.3 dRs/Rs mV, rms 1.2 mV. The sensor (`make sensorsweep` on this tree, schematic, one direction at a time at tt) follows the nfet (+2.24 mV/mV) and pfet (+0.30) thresholds at the law's ratio (0.134 against 0.129); the sheet stays wrong (-80 mV per unit against +89 of b*): three recorded attempts failed (docs/design-notes.md), listed (design:sensor-sheet). The whole-circuit record's least-squares fit over the box on this tree (records/processpoints/law.md, design new) reads VS - TH2 = 18.5 + 2.71 dVthn - 0.168 dVthp - 77.5 dRs/Rs with a 1.0 mV rms residual (0.06 mV for the npn sensor): the pfet term's sign differs from the sweep's; not resolved (the box moves the nfet and pfet together in part, and the new reading is not linear). The law on this tree: b* = 123 + 1.45 dVthn + 0.138 dVthp + 85.5 dRs/Rs. |
| C3 | The calibration must hold nominal points between and across the corners: at most 25 ppm/C, and at most 0.7 of code 2 where code 2 exceeds 15 ppm/C. | `make processpoints TAG=new` (records/processpoints/new.md, old and new side by side); bench points in CI (8 of the points), own rows points_share (at least 0.9) and points_ratio (at most 0.7) | Met. Over the 41 points (extracted core): within 25 ppm/C at 66 % before, all 41 now (worst 96.3 ppm/C before, 23.9 now, lhs22 at code 1); median of calibrated over code 2 1.01 before, 0.53 now. CI's 8 points: share 1.0, median ratio 0.62 (bench points). With T1 at 81.4 mV (the taps as first chosen) the record gave 93 % and CI's points 0.875 (ff with res high 26.4 ppm/C at code 1); T1 raised to 89.9 mV (docs/design-notes.md, Integration). |
| C4 | The kit's mobility corner terms were assumed to move the devices. | the process points nmob_slow, nmob_fast, pmob_fast, pmob_slow (u0 and vsat alone at fs's and sf's deltas) | Found: they give tt's figures to every digit: the kit's continuous models_fet.spice carries the lines that would apply sw_u0 and sw_vsat as comments. The law has no mobility terms; the yield's mobility draws move nothing, and its record says so. |
| C5 | b* was taken as a property of the process alone. | the corners and passives crossings at their own supply and temperature against the 1.8 V, 27 C law (records/processpoints) | Found, listed (design:supply-bstar): at 1.5 V the optima lie about 10 to 20 mV under the 1.8 V law (ss 146 against 156, sf 65 against 77 mV on this tree); the sensor reads no supply. |
| C6 | The PG unit could not be enlarged by scaling W and L, nor by paralleling units, without moving every corner's optimum. | records/mismatch (nominal.py, variants.py: the tried forms at the five corners and codes 0..4) | Fixed: one W=40 L=8 pfet drifted 168 to 397 ppm/C at every corner; two W=20 L=4 in parallel moved the optima a step up; two W=40 L=4 in series with the trim MT at W=9 kept four corners' optima. The PX mirror stays one W=20 L=4: as a pair its gate, charged by MX's nA, left the output 0.61 % low 90 us after the ramp (bench noclock). |
| C7 | After the resizing the model's blocks and the core-alone bench still built the old unit: row model 5.5 to 5.8 %, core_drift 393 to 475 ppm/C. | benches/model_blocks.py (pfet_unit: the pair and the single unit as drawn), model/refmodel.py (PX's own diode law), benches/coredrift.py (the output mirror's own units, the new taps) | Fixed: err_pct 0.04 to 0.07 % at the five corners (bench model); core_drift 17.1 to 56.5 ppm/C (`signoff sim signoff/core.toml coredrift`); core_mt_short still caught at every corner (3.27 to 4.00 %). |
| C8 | `make sim` on a fresh clone stopped on a missing build/layout/core.gds; Magic read PDK_ROOT only from the environment. | the Makefile's sim target builds the layout; the Makefile exports PDK_ROOT; .ci/run runs `make sim` before `make test` from its clean checkout | Fixed: `make sim` on a fresh clone with an empty HOME and no PDK_ROOT ran through (tt: code 2, 4.036 uA, ok 1, tree ff9ffba); CI runs both README commands. |
| G6 | The watch read a node inside the core's well, so recalibration would never stop. | Watch nodes outside the well (pnp VBE against substrate PTAT taps); zone loaded 32 cycles after the latch; benches watch, watchwell, recal; fault watch_node_in_well | Holds (CI run, tree 6e6ef0a): trips -4.2..2.9 and 40.8..45.5 C, spread over codes <= 0.36 C, one READY rise per zone change at every corner; the fault spreads the trips 14.3 C (watchwell, patched copy, tt) |
| G7 | Recalibration through the reset sequence parked the output at code 2; a stopped clock left it there. | Re-decision on the held tap, SEL moved only at the latch, TRIG through a synchroniser into the clock gate, CLKREQ; output's gate lines held (gatehold); benches recal, clkstop | Holds (CI run, tree 6e6ef0a): output moves 0.065 to 0.097 % from its level before the zone change; clock stopped 1 ms at ss, ff: nothing moves, 0.033 % |
| G8 | A second decision at another temperature can only add steps. | Code kept unless the new decision is two or more steps away (sequencer bench, 25 pairs); recal's piecewise drift; `make piecewise` | Holds: piecewise drift equals the calibrated drift at the corners (CI run) and at six points near the thresholds, worst 19.3 ppm/C (records/piecewise) |
| G10 | The comparator cell could not be the watch (current, input range, no hysteresis). | cells/watchcomp.sch: lvt pair, tail of tens of nA, output switches its reference tap; bench watch | Holds (CI run, tree 6e6ef0a; tt rerun after the settled-point fix): watch 0.12 to 0.19 uA, hysteresis 4.4 / 5.4 C, both supplies read at -40 C |
| G11 | A run-mode RECAL_N pulse under three rising CLK edges is lost; the documents promised every fall. | Datasheet Pins, README, sequencer header: the minimum low time | Documented, logic unchanged (RTL in Icarus, run not kept: two edges lost, three decide) |
