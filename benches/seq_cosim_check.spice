chebbiref_seq_ams check: the co-simulated sequencer latches a fixed comparator word after a supply ramp
* A proof of the mixed-signal harness spice/seq_cosim.spice, not a bench of the whole circuit: the
* comparator word is a fixed thermometer word 0111 (CMP0..CMP2 high), so the code must be 3: SEL
* must move from the reset tap SEL2 to SEL3, which a code equal to the reset code would not show.
*
* Stimulus: VDD ramps from 0 to {vdd} in 10 us; CLK is a 1 MHz square wave with 1 ns edges, rising
* at 0.5, 1.5, 2.5 ... us (rising edge k at k - 0.5 us); RST_N is held low until 12 us (VDD has
* passed 1.5 V at 8.3 us) and then rises in 1 ns; each comes through 1 kOhm. SEL and EN carry
* estimated loads of the body switches' and enables' gates and wiring.
*
* Prints:
*   latch_cycle  the rising clock edge, counted from t = 0, on which READY rose (READY's rise time
*                in us, rounded up); the RTL latches on the 98th edge after RST_N rises, so 110 here
*   code         the latched code read from CODE2..CODE0 after READY (3 for the word 0111)
*   code_ok      1 when code is 3
*   sense_ok     1 when, during sensing (100 us), SEL = 00100, EN high and READY low
*   onehot_ok    1 when, after READY (125 us), exactly one SEL is high and it is SEL[code]
*   en_after     EN after READY, V (must be near 0)
*
* Run under signoff (the harness's vvp path is resolved there): a configuration whose [[bench]]
* names this deck, then  signoff sim CONFIG seq_check --corner tt
* Run by hand, from the project root, after building the RTL (see spice/seq_cosim.spice):
*   mkdir -p build/seq_check && ln -sfn ../.. 'build/seq_check/$root' &&
*   cp $PDK_ROOT/sky130A/libs.tech/combined/spinit build/seq_check/.spiceinit &&
*   echo 'set num_threads=1' >> build/seq_check/.spiceinit &&
*   (cd build/seq_check && ngspice -b ../../benches/seq_cosim_check.spice > run.log 2>&1);
*   grep -E '^(latch_cycle|code|code_ok|sense_ok|onehot_ok|en_after) ' build/seq_check/run.log;
*   ! grep -i -E 'mismatched|error' build/seq_check/run.log
* (the link named '$root' is how a hand run finds $ROOT/build/rtl/chebbiref_seq.vvp; ngspice
* lower-cases sim_args and does not expand variables in it).

* Defaults for a hand run; signoff replaces both the models and vdd with the corner's.
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/seq_cosim.spice

* Supply: a 10 us ramp.
vvdd vdd 0 pwl(0 0 10u {vdd})

* Clock and reset through 1 kOhm, 1 ns edges.
vclk clk_s 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 12u 0 12.001u {vdd})
rrst rst_s rst_n 1k

* Comparator word 0111: CMP0..CMP2 follow the supply through 1 kOhm, CMP3 is pulled to ground
* through 1 kOhm (comparator outputs at a rail).
vcmph cmph_s 0 pwl(0 0 10u {vdd})
rc0 cmph_s cmp0 1k
rc1 cmph_s cmp1 1k
rc2 cmph_s cmp2 1k
rc3 cmp3 0 1k

* Zone word 00 (the cold zone) and RECAL_N high, each through 1 kOhm: no re-decision in this run.
rz0 z0 0 1k
rz1 z1 0 1k
rrecal vdd recal_n 1k

xseq vdd 0 clk rst_n cmp0 cmp1 cmp2 cmp3 z0 z1 recal_n en sel0 sel1 sel2 sel3 sel4 ready code0 code1
+ code2 clkreq chebbiref_seq_ams

* Estimated loads: SELk drives one body transmission gate and its local inverter (about 10 fF of
* gates) plus about 100 um of wire (about 10 fF); EN drives the sensor and four comparators' enable
* gates and the wire along them (about 50 fF); READY and CODE drive a pin of the host (20 fF).
csel0 sel0 0 20f
csel1 sel1 0 20f
csel2 sel2 0 20f
csel3 sel3 0 20f
csel4 sel4 0 20f
cen en 0 50f
crdy ready 0 20f
ck0 code0 0 20f
ck1 code1 0 20f
ck2 code2 0 20f
cclkreq clkreq 0 20f

.tran 10n 130u 0 50n

.meas tran t_ready when v(ready)='vdd/2' rise=1
.meas tran latch_cycle param='ceil(t_ready*1e6)'
.meas tran v_k0 find v(code0) at=125u
.meas tran v_k1 find v(code1) at=125u
.meas tran v_k2 find v(code2) at=125u
* (ngspice's ternary sums come out a few 1e-16 off an integer: round, and compare with a margin)
.meas tran code param='floor((v_k0 > vdd/2 ? 1 : 0) + (v_k1 > vdd/2 ? 2 : 0) + (v_k2 > vdd/2 ? 4 : 0) + 0.5)'
.meas tran code_ok param='abs(code - 3) < 0.5 ? 1 : 0'
.meas tran s0_sense find v(sel0) at=100u
.meas tran s1_sense find v(sel1) at=100u
.meas tran s2_sense find v(sel2) at=100u
.meas tran s3_sense find v(sel3) at=100u
.meas tran s4_sense find v(sel4) at=100u
.meas tran en_sense find v(en) at=100u
.meas tran rdy_sense find v(ready) at=100u
.meas tran sense_ok param='(s0_sense < vdd/2 && s1_sense < vdd/2 && s2_sense > vdd/2 && s3_sense < vdd/2 && s4_sense < vdd/2 && en_sense > vdd/2 && rdy_sense < vdd/2) ? 1 : 0'
.meas tran s0_run find v(sel0) at=125u
.meas tran s1_run find v(sel1) at=125u
.meas tran s2_run find v(sel2) at=125u
.meas tran s3_run find v(sel3) at=125u
.meas tran s4_run find v(sel4) at=125u
.meas tran en_after find v(en) at=125u
.meas tran onehot_ok param='((s0_run > vdd/2 ? 1 : 0) + (s1_run > vdd/2 ? 1 : 0) + (s2_run > vdd/2 ? 1 : 0) + (s3_run > vdd/2 ? 1 : 0) + (s4_run > vdd/2 ? 1 : 0) < 1.5 && (abs(code) < 0.5 ? s0_run : abs(code - 1) < 0.5 ? s1_run : abs(code - 2) < 0.5 ? s2_run : abs(code - 3) < 0.5 ? s3_run : abs(code - 4) < 0.5 ? s4_run : 0) > vdd/2) ? 1 : 0'

.end
