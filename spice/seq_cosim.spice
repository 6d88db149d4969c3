* chebbiref_seq_ams: the sequencer chebbiref_seq (rtl/chebbiref_seq.sv) run as RTL in Icarus
* through ngspice's d_cosim, with sky130_fd_sc_hd cells as transistors at its analog boundary.
* Hand-written.
*
* Ports: VDD VSS supply; CLK RST_N from the bench (1 MHz, RST_N asynchronous, active low, held low
* until VDD has reached 1.5 V); CMP0..CMP3 the comparators' thermometer word (CMP0 the lowest
* threshold); Z0 Z1 the temperature watch's zone bits (Z0 high above the cold trip, Z1 above the
* hot trip, asynchronous); RECAL_N (asynchronous, active low: a full decision on the held tap);
* EN, SEL0..SEL4 to chebbiref_ana; READY, CODE0..CODE2 the latched result; CLKREQ the clock
* request to the SoC; HOLD to chebbiref_ana (the output mirror's gate lines held during a
* re-decision).
*
*   CLK, RST_N, CMPk, Zk, RECAL_N -> sky130_fd_sc_hd__buf_1 (kit transistors, on VDD) -> adc_bridge
*     -> d_cosim
*   d_cosim -> dac_bridge -> sky130_fd_sc_hd__buf_2 (EN, SELk, HOLD) or __buf_1 (READY, CODEk, CLKREQ)
*     -> port
*
* So every analog node that the IP's blocks see is a kit cell's input or output: the analog side
* loads a buf_1 input, and SEL and EN are driven rail to rail on VDD by a buf_2 output. The bridges
* themselves sit only between those kit cells and the RTL.
*
* The compiled RTL. Build it from the project root before any simulation:
*   mkdir -p build/rtl && iverilog -g2012 -s chebbiref_seq -o build/rtl/chebbiref_seq.vvp rtl/chebbiref_seq.sv
* sim_args names it as $ROOT/build/rtl/chebbiref_seq.vvp. Under signoff each deck and each file it
* includes has $ROOT replaced by the project's absolute path before ngspice reads it, and signoff
* links the file into the run folder, so the run finds it from its own folder. ngspice itself does
* not expand a variable inside sim_args (it does in an .include path) and lower-cases the string, so
* a hand run reads the path as "$root/build/rtl/chebbiref_seq.vvp" relative to its working folder:
* run by hand from a folder that holds a link named '$root' to the project root (the command is in
* benches/seq_cosim_check.spice). A missing file is only a warning in ngspice ("mismatched
* XSPICE/co-simulator input counts: 9/0") and every output then stays 0: a bench must check its
* log for "mismatched" (signoff fails such a run on that message).
*
* Port order of the d_cosim instance: Icarus gives the top module's inputs in declaration order,
* then its outputs, each vector MSB first: inputs [clk rst_n cmp3 cmp2 cmp1 cmp0 zone1 zone0
* recal_n], outputs [en_sense sel4 sel3 sel2 sel1 sel0 code2 code1 code0 ready clkreq hold]. One input
* vector, one output vector.
*
* Needs .param vdd (signoff and the benches set it) and the kit's sky130_fd_sc_hd cells, which
* signoff supplies and a hand-run deck includes from the kit.

.subckt chebbiref_seq_ams VDD VSS CLK RST_N CMP0 CMP1 CMP2 CMP3 Z0 Z1 RECAL_N EN SEL0 SEL1 SEL2 SEL3
+ SEL4 READY CODE0 CODE1 CODE2 CLKREQ HOLD

* Input receivers: buf_1 (A VGND VNB VPB VPWR X), the smallest buffer; its input is about 2 fF, so
* the comparators' output inverters and the bench's 1 kOhm sources see a light gate load.
xrclk CLK VSS VSS VDD VDD clk_r sky130_fd_sc_hd__buf_1
xrrst RST_N VSS VSS VDD VDD rst_r sky130_fd_sc_hd__buf_1
xrc0 CMP0 VSS VSS VDD VDD cmp0_r sky130_fd_sc_hd__buf_1
xrc1 CMP1 VSS VSS VDD VDD cmp1_r sky130_fd_sc_hd__buf_1
xrc2 CMP2 VSS VSS VDD VDD cmp2_r sky130_fd_sc_hd__buf_1
xrc3 CMP3 VSS VSS VDD VDD cmp3_r sky130_fd_sc_hd__buf_1
xrz0 Z0 VSS VSS VDD VDD z0_r sky130_fd_sc_hd__buf_1
xrz1 Z1 VSS VSS VDD VDD z1_r sky130_fd_sc_hd__buf_1
xrrc RECAL_N VSS VSS VDD VDD recal_r sky130_fd_sc_hd__buf_1

* Analog to logic: one threshold at half the supply (in_low = in_high, so no unknown band); 10 ps,
* well under the buffers' own delay, instead of XSPICE's 1 ns default.
aadc [clk_r rst_r cmp3_r cmp2_r cmp1_r cmp0_r z1_r z0_r recal_r]
+ [d_clk d_rst_n d_cmp3 d_cmp2 d_cmp1 d_cmp0 d_z1 d_z0 d_recal_n] seq_adc
.model seq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* The RTL. delay = 300 ps: clock to Q of sky130_fd_sc_hd__dfrtp_1 at tt, 1.8 V, 25 C, light load
* (0.28 to 0.31 ns in the kit's Liberty table), so the outputs move as a synthesised flop's would.
aseq [d_clk d_rst_n d_cmp3 d_cmp2 d_cmp1 d_cmp0 d_z1 d_z0 d_recal_n]
+ [d_en d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_code2 d_code1 d_code0 d_ready d_clkreq d_hold] seq_rtl
.model seq_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/chebbiref_seq.vvp"] delay=300p)

* Logic to analog: rail levels of the supply parameter, 100 ps edges (a flop's output edge); an
* unknown shows as half supply, which the next buffer turns into a visible fault. d_cosim passes on
* only changes, from 0: an output that is unknown from time zero is never passed on and shows as 0 V
* (so every RTL output is known from time zero: the sequencer resets on the level of RST_N). At
* time zero the plug-in sets every RTL input to 0 before any always procedure waits on it.
adac [d_en d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_code2 d_code1 d_code0 d_ready d_clkreq d_hold]
+ [en_d sel4_d sel3_d sel2_d sel1_d sel0_d code2_d code1_d code0_d ready_d clkreq_d hold_d] seq_dac
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* Output drivers on VDD. buf_2 for EN, SEL and HOLD: each fans out to a body transmission gate with
* its local inverter, to the sensor's and four comparators' enables, or to gatehold's input, over the
* block's wiring; twice buf_1's drive keeps those edges near 100 ps. buf_1 for READY, CODE and CLKREQ, which only leave
* the IP.
xden en_d VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_2
xds0 sel0_d VSS VSS VDD VDD SEL0 sky130_fd_sc_hd__buf_2
xds1 sel1_d VSS VSS VDD VDD SEL1 sky130_fd_sc_hd__buf_2
xds2 sel2_d VSS VSS VDD VDD SEL2 sky130_fd_sc_hd__buf_2
xds3 sel3_d VSS VSS VDD VDD SEL3 sky130_fd_sc_hd__buf_2
xds4 sel4_d VSS VSS VDD VDD SEL4 sky130_fd_sc_hd__buf_2
xdh hold_d VSS VSS VDD VDD HOLD sky130_fd_sc_hd__buf_2
xdrdy ready_d VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_1
xdk0 code0_d VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_1
xdk1 code1_d VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_1
xdk2 code2_d VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_1
xdcr clkreq_d VSS VSS VDD VDD CLKREQ sky130_fd_sc_hd__buf_1

.ends chebbiref_seq_ams
