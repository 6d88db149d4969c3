* outmirror: output current against the output node's voltage, 0.6 to 1.2 V (plain deck)
*
* The analog top as transistors with SEL held at the typical code 2, EN and HOLD low (as after
* calibration) through the kit buffer cells that drive them in the circuit, TEN low (the timer off,
* its output ITMR into a source at 0.6 V through 1 kOhm); the output node is
* swept from 0.6 to 1.2 V through the real load (1 kOhm, 2 pF). Prints iout_swing_pct, the change
* of the output current over that span relative to its value at 0.9 V, and iout_ua at 0.9 V; and,
* reported, not bound, rout_gohm, the output resistance as the span's 0.6 V over the change of the
* current between its ends (a current that does not change between the ends prints as a failed run).
.include ../spice/chebbiref_ana.spice
.param vdd=1.8

Vsup vdd 0 {vdd}
Xana vdd 0 iout en sel0 sel1 sel2 sel3 sel4 cmp0 cmp1 cmp2 cmp3 itmr ten z0 z1 hold chebbiref_ana
Xbsel0 0 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_2
Xbsel1 0 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_2
Xbsel2 vdd 0 0 vdd vdd sel2 sky130_fd_sc_hd__buf_2
Xbsel3 0 0 0 vdd vdd sel3 sky130_fd_sc_hd__buf_2
Xbsel4 0 0 0 vdd vdd sel4 sky130_fd_sc_hd__buf_2
Xben 0 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xbten 0 0 0 vdd vdd ten sky130_fd_sc_hd__buf_2
Xbhold 0 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
Xbcmp0 cmp0 0 0 vdd vdd cmpq0 sky130_fd_sc_hd__buf_1
Xbcmp1 cmp1 0 0 vdd vdd cmpq1 sky130_fd_sc_hd__buf_1
Xbcmp2 cmp2 0 0 vdd vdd cmpq2 sky130_fd_sc_hd__buf_1
Xbcmp3 cmp3 0 0 vdd vdd cmpq3 sky130_fd_sc_hd__buf_1
Vload nload 0 0.9
Rload iout nload 1k
Cload iout 0 2p
Vtload ntload 0 0.6
Rtload itmr ntload 1k
Ctload itmr 0 1p

.control
set num_threads=1
dc vload 0.6 1.2 0.01
meas dc i_mid find i(vload) at=0.9
meas dc i_max max i(vload)
meas dc i_min min i(vload)
meas dc i_at_lo find i(vload) at=0.6
meas dc i_at_hi find i(vload) at=1.2
let iout_swing_pct = (i_max - i_min)/i_mid*100
let iout_ua = i_mid*1e6
let rout_gohm = 0.6/abs(i_at_lo - i_at_hi)/1e9
print iout_swing_pct iout_ua rout_gohm
.endc
.end
