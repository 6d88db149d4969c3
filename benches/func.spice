* func: the whole circuit from a supply ramp at the corner's supply and temperature (plain deck)
*
* The analog top as transistors; the sequencer as RTL in Icarus through d_cosim, behind kit
* sky130_fd_sc_hd cells as transistors (spice/seq_cosim.spice). The supply ramps from 0 to {vdd}
* in 10 us; CLK (1 MHz) and RST_N come through 1 kOhm with 1 ns edges; RST_N rises at cycle 12,
* after the ramp (RST_N is asynchronous and must stay low until VDD has reached 1.5 V). The output
* drives {vout} through its real load (1 kOhm of wiring and receiver input, 2 pF). The timer is on
* (TEN high through a kit buffer, as SEL and EN are driven), its output ITMR into a source at 0.6 V
* through 1 kOhm and 1 pF, so the supply current includes the timer. Run to 300 us.
* Prints:
*   code    the latched code (CODE outputs at the end of the run)
*   iout_ua the output current at the end of the run
*   idd_ua  the average supply current from 280 to 300 us, after calibration, 4 uA delivered and
*           the timer on
*   itmr_ua the timer current at the end of the run (reported, not bound)
*   idd_sense_ua  the average supply current from 60 to 100 us, while sensing (RST_N high, EN high,
*           the typical tap T2 applied, before the latch at cycle 110): reported, not bound; the
*           same as in reset after the ramp, where the outputs are the same
*   ok      1 when READY has risen (crossing 0.75 V, half the lowest supply), EN is low (sensor and comparators off), and the output current
*           moves less than 0.5 % over the last 20 us
.include ../spice/chebbiref_ana.spice
.include ../spice/seq_cosim.spice
.param vdd=1.8 vout=0.9

Vsup vsrc 0 PWL(0 0 10u {vdd})
Rsup vsrc vdd 1
Csup vdd 0 100p
Vclk clksrc 0 PULSE(0 {vdd} 10.5u 1n 1n 0.499u 1u)
Rclk clksrc clk 1k
Vrst rstsrc 0 PWL(0 0 12u 0 12.001u {vdd})
Rrst rstsrc rst_n 1k
Xana vdd 0 iout en sel0 sel1 sel2 sel3 sel4 cmp0 cmp1 cmp2 cmp3 itmr ten z0 z1 hold chebbiref_ana
Xseq vdd 0 clk rst_n cmp0 cmp1 cmp2 cmp3 z0 z1 recal_n en sel0 sel1 sel2 sel3 sel4 ready code0 code1 code2 clkreq hold chebbiref_seq_ams
* RECAL_N high through 1 kOhm (no request); CLKREQ into a kit buffer's input, as the SoC's receiver
Rrecal vdd recal_n 1k
Xbclkreq clkreq 0 0 vdd vdd clkreq_r sky130_fd_sc_hd__buf_1
Vload nload 0 {vout}
Rload iout nload 1k
Cload iout 0 2p
Xbten vdd 0 0 vdd vdd ten sky130_fd_sc_hd__buf_2
Vtload ntload 0 0.6
Rtload itmr ntload 1k
Ctload itmr 0 1p

.option method=gear
.control
set num_threads=1
tran 20n 300u 0 200n
meas tran t_ready when v(ready)=0.75 rise=1
meas tran vdd_end find v(vdd) at=300u
meas tran c0 find v(code0) at=300u
meas tran c1 find v(code1) at=300u
meas tran c2 find v(code2) at=300u
meas tran en_end find v(en) at=300u
meas tran iout_end find i(vload) at=300u
meas tran itmr_end find i(vtload) at=300u
meas tran iout_hi max i(vload) from=280u to=300u
meas tran iout_lo min i(vload) from=280u to=300u
meas tran idd_avg avg i(vsup) from=280u to=300u
meas tran idd_sense_avg avg i(vsup) from=60u to=100u
let code = (c0 gt vdd_end/2) + 2*(c1 gt vdd_end/2) + 4*(c2 gt vdd_end/2)
let iout_ua = iout_end*1e6
let itmr_ua = itmr_end*1e6
let idd_ua = -idd_avg*1e6
let idd_sense_ua = -idd_sense_avg*1e6
let moved = (iout_hi - iout_lo)/iout_end
let ok = (t_ready gt 0) * (t_ready lt 300u) * (en_end lt 0.1*vdd_end) * (moved lt 0.005) * (iout_end gt 0)
print code iout_ua idd_ua idd_sense_ua itmr_ua ok
.endc
.end
