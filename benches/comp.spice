chebbiref comparator trip bench: input-referred trip point of the four comparators (F5), schematic
* Each comparator sees INN = THk from the ladder and INP = THk + vdk; vdk is swept in .dc and the trip is the
* vdk at which OUT crosses VDD/2, in mV. Two sweeps a case: a coarse one from -2 to +2 mV in 50 uV steps (a trip
* outside that window fails the run: its measure fails), whose crossing lies within one step (50 uV) of the
* trip, then a fine one in 1 uV steps over 55 uV either side of it, whose crossing is the trip printed. So the
* trip is resolved to 1 uV (trip_resolution_mv = 0.001, printed), not to the step of one sweep: a single
* 20 uV sweep put every trip at the middle of a step (0.070 mV at every corner). PG and the ladder's current
* come from the core (body on T2, SEL2 high, as while sensing). Printed at 1.5 and 1.95 V, -40 and 85 C:
* trip_mv_cK_vVVV_mTT (m40 = -40 C, p85 = 85 C), and trip_worst_mv, the largest magnitude.
* Hand runs: benches/comp_hand.py CORNER.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
XCORE vdd 0 pg px pt vbody 0 t1 t2 t3 t4 0 0 vdd 0 0 core
* the well junction beside the core with the drawn p-well's area and perimeter, as in spice/chebbiref_ana.spice
XDPW vbody vdd well_pw2dn area=3137.6 perim=224.06
XLAD vdd 0 pg th1 th2 th3 th4 0 t1 t2 t3 t4 ladder
* the sensor loads nothing here but draws its current from PG as in the circuit
XSEN vdd 0 en pg vs sensor
Vd1 inp1 th1 dc 0
XC1 vdd 0 en pg inp1 th1 out1 comp
Vd2 inp2 th2 dc 0
XC2 vdd 0 en pg inp2 th2 out2 comp
Vd3 inp3 th3 dc 0
XC3 vdd 0 en pg inp3 th3 out3 comp
Vd4 inp4 th4 dc 0
XC4 vdd 0 en pg inp4 th4 out4 comp
.control
set num_threads=1
let worst = 0
alter Vdd dc = 1.5
alter Ven dc = 1.5
option temp = -40
dc Vd1 -2m 2m 50u
meas dc vcoarse_c1_v150_m40 when v(out1) = 0.75 rise = 1
let lo_c1_v150_m40 = vcoarse_c1_v150_m40 - 55u
let hi_c1_v150_m40 = vcoarse_c1_v150_m40 + 55u
dc Vd1 $&lo_c1_v150_m40 $&hi_c1_v150_m40 1u
meas dc vtrip_c1_v150_m40 when v(out1) = 0.75 rise = 1
let trip_mv_c1_v150_m40 = vtrip_c1_v150_m40 * 1e3
print trip_mv_c1_v150_m40
if abs(trip_mv_c1_v150_m40) > worst
let worst = abs(trip_mv_c1_v150_m40)
end
dc Vd2 -2m 2m 50u
meas dc vcoarse_c2_v150_m40 when v(out2) = 0.75 rise = 1
let lo_c2_v150_m40 = vcoarse_c2_v150_m40 - 55u
let hi_c2_v150_m40 = vcoarse_c2_v150_m40 + 55u
dc Vd2 $&lo_c2_v150_m40 $&hi_c2_v150_m40 1u
meas dc vtrip_c2_v150_m40 when v(out2) = 0.75 rise = 1
let trip_mv_c2_v150_m40 = vtrip_c2_v150_m40 * 1e3
print trip_mv_c2_v150_m40
if abs(trip_mv_c2_v150_m40) > worst
let worst = abs(trip_mv_c2_v150_m40)
end
dc Vd3 -2m 2m 50u
meas dc vcoarse_c3_v150_m40 when v(out3) = 0.75 rise = 1
let lo_c3_v150_m40 = vcoarse_c3_v150_m40 - 55u
let hi_c3_v150_m40 = vcoarse_c3_v150_m40 + 55u
dc Vd3 $&lo_c3_v150_m40 $&hi_c3_v150_m40 1u
meas dc vtrip_c3_v150_m40 when v(out3) = 0.75 rise = 1
let trip_mv_c3_v150_m40 = vtrip_c3_v150_m40 * 1e3
print trip_mv_c3_v150_m40
if abs(trip_mv_c3_v150_m40) > worst
let worst = abs(trip_mv_c3_v150_m40)
end
dc Vd4 -2m 2m 50u
meas dc vcoarse_c4_v150_m40 when v(out4) = 0.75 rise = 1
let lo_c4_v150_m40 = vcoarse_c4_v150_m40 - 55u
let hi_c4_v150_m40 = vcoarse_c4_v150_m40 + 55u
dc Vd4 $&lo_c4_v150_m40 $&hi_c4_v150_m40 1u
meas dc vtrip_c4_v150_m40 when v(out4) = 0.75 rise = 1
let trip_mv_c4_v150_m40 = vtrip_c4_v150_m40 * 1e3
print trip_mv_c4_v150_m40
if abs(trip_mv_c4_v150_m40) > worst
let worst = abs(trip_mv_c4_v150_m40)
end
alter Vdd dc = 1.5
alter Ven dc = 1.5
option temp = 85
dc Vd1 -2m 2m 50u
meas dc vcoarse_c1_v150_p85 when v(out1) = 0.75 rise = 1
let lo_c1_v150_p85 = vcoarse_c1_v150_p85 - 55u
let hi_c1_v150_p85 = vcoarse_c1_v150_p85 + 55u
dc Vd1 $&lo_c1_v150_p85 $&hi_c1_v150_p85 1u
meas dc vtrip_c1_v150_p85 when v(out1) = 0.75 rise = 1
let trip_mv_c1_v150_p85 = vtrip_c1_v150_p85 * 1e3
print trip_mv_c1_v150_p85
if abs(trip_mv_c1_v150_p85) > worst
let worst = abs(trip_mv_c1_v150_p85)
end
dc Vd2 -2m 2m 50u
meas dc vcoarse_c2_v150_p85 when v(out2) = 0.75 rise = 1
let lo_c2_v150_p85 = vcoarse_c2_v150_p85 - 55u
let hi_c2_v150_p85 = vcoarse_c2_v150_p85 + 55u
dc Vd2 $&lo_c2_v150_p85 $&hi_c2_v150_p85 1u
meas dc vtrip_c2_v150_p85 when v(out2) = 0.75 rise = 1
let trip_mv_c2_v150_p85 = vtrip_c2_v150_p85 * 1e3
print trip_mv_c2_v150_p85
if abs(trip_mv_c2_v150_p85) > worst
let worst = abs(trip_mv_c2_v150_p85)
end
dc Vd3 -2m 2m 50u
meas dc vcoarse_c3_v150_p85 when v(out3) = 0.75 rise = 1
let lo_c3_v150_p85 = vcoarse_c3_v150_p85 - 55u
let hi_c3_v150_p85 = vcoarse_c3_v150_p85 + 55u
dc Vd3 $&lo_c3_v150_p85 $&hi_c3_v150_p85 1u
meas dc vtrip_c3_v150_p85 when v(out3) = 0.75 rise = 1
let trip_mv_c3_v150_p85 = vtrip_c3_v150_p85 * 1e3
print trip_mv_c3_v150_p85
if abs(trip_mv_c3_v150_p85) > worst
let worst = abs(trip_mv_c3_v150_p85)
end
dc Vd4 -2m 2m 50u
meas dc vcoarse_c4_v150_p85 when v(out4) = 0.75 rise = 1
let lo_c4_v150_p85 = vcoarse_c4_v150_p85 - 55u
let hi_c4_v150_p85 = vcoarse_c4_v150_p85 + 55u
dc Vd4 $&lo_c4_v150_p85 $&hi_c4_v150_p85 1u
meas dc vtrip_c4_v150_p85 when v(out4) = 0.75 rise = 1
let trip_mv_c4_v150_p85 = vtrip_c4_v150_p85 * 1e3
print trip_mv_c4_v150_p85
if abs(trip_mv_c4_v150_p85) > worst
let worst = abs(trip_mv_c4_v150_p85)
end
alter Vdd dc = 1.95
alter Ven dc = 1.95
option temp = -40
dc Vd1 -2m 2m 50u
meas dc vcoarse_c1_v195_m40 when v(out1) = 0.975 rise = 1
let lo_c1_v195_m40 = vcoarse_c1_v195_m40 - 55u
let hi_c1_v195_m40 = vcoarse_c1_v195_m40 + 55u
dc Vd1 $&lo_c1_v195_m40 $&hi_c1_v195_m40 1u
meas dc vtrip_c1_v195_m40 when v(out1) = 0.975 rise = 1
let trip_mv_c1_v195_m40 = vtrip_c1_v195_m40 * 1e3
print trip_mv_c1_v195_m40
if abs(trip_mv_c1_v195_m40) > worst
let worst = abs(trip_mv_c1_v195_m40)
end
dc Vd2 -2m 2m 50u
meas dc vcoarse_c2_v195_m40 when v(out2) = 0.975 rise = 1
let lo_c2_v195_m40 = vcoarse_c2_v195_m40 - 55u
let hi_c2_v195_m40 = vcoarse_c2_v195_m40 + 55u
dc Vd2 $&lo_c2_v195_m40 $&hi_c2_v195_m40 1u
meas dc vtrip_c2_v195_m40 when v(out2) = 0.975 rise = 1
let trip_mv_c2_v195_m40 = vtrip_c2_v195_m40 * 1e3
print trip_mv_c2_v195_m40
if abs(trip_mv_c2_v195_m40) > worst
let worst = abs(trip_mv_c2_v195_m40)
end
dc Vd3 -2m 2m 50u
meas dc vcoarse_c3_v195_m40 when v(out3) = 0.975 rise = 1
let lo_c3_v195_m40 = vcoarse_c3_v195_m40 - 55u
let hi_c3_v195_m40 = vcoarse_c3_v195_m40 + 55u
dc Vd3 $&lo_c3_v195_m40 $&hi_c3_v195_m40 1u
meas dc vtrip_c3_v195_m40 when v(out3) = 0.975 rise = 1
let trip_mv_c3_v195_m40 = vtrip_c3_v195_m40 * 1e3
print trip_mv_c3_v195_m40
if abs(trip_mv_c3_v195_m40) > worst
let worst = abs(trip_mv_c3_v195_m40)
end
dc Vd4 -2m 2m 50u
meas dc vcoarse_c4_v195_m40 when v(out4) = 0.975 rise = 1
let lo_c4_v195_m40 = vcoarse_c4_v195_m40 - 55u
let hi_c4_v195_m40 = vcoarse_c4_v195_m40 + 55u
dc Vd4 $&lo_c4_v195_m40 $&hi_c4_v195_m40 1u
meas dc vtrip_c4_v195_m40 when v(out4) = 0.975 rise = 1
let trip_mv_c4_v195_m40 = vtrip_c4_v195_m40 * 1e3
print trip_mv_c4_v195_m40
if abs(trip_mv_c4_v195_m40) > worst
let worst = abs(trip_mv_c4_v195_m40)
end
alter Vdd dc = 1.95
alter Ven dc = 1.95
option temp = 85
dc Vd1 -2m 2m 50u
meas dc vcoarse_c1_v195_p85 when v(out1) = 0.975 rise = 1
let lo_c1_v195_p85 = vcoarse_c1_v195_p85 - 55u
let hi_c1_v195_p85 = vcoarse_c1_v195_p85 + 55u
dc Vd1 $&lo_c1_v195_p85 $&hi_c1_v195_p85 1u
meas dc vtrip_c1_v195_p85 when v(out1) = 0.975 rise = 1
let trip_mv_c1_v195_p85 = vtrip_c1_v195_p85 * 1e3
print trip_mv_c1_v195_p85
if abs(trip_mv_c1_v195_p85) > worst
let worst = abs(trip_mv_c1_v195_p85)
end
dc Vd2 -2m 2m 50u
meas dc vcoarse_c2_v195_p85 when v(out2) = 0.975 rise = 1
let lo_c2_v195_p85 = vcoarse_c2_v195_p85 - 55u
let hi_c2_v195_p85 = vcoarse_c2_v195_p85 + 55u
dc Vd2 $&lo_c2_v195_p85 $&hi_c2_v195_p85 1u
meas dc vtrip_c2_v195_p85 when v(out2) = 0.975 rise = 1
let trip_mv_c2_v195_p85 = vtrip_c2_v195_p85 * 1e3
print trip_mv_c2_v195_p85
if abs(trip_mv_c2_v195_p85) > worst
let worst = abs(trip_mv_c2_v195_p85)
end
dc Vd3 -2m 2m 50u
meas dc vcoarse_c3_v195_p85 when v(out3) = 0.975 rise = 1
let lo_c3_v195_p85 = vcoarse_c3_v195_p85 - 55u
let hi_c3_v195_p85 = vcoarse_c3_v195_p85 + 55u
dc Vd3 $&lo_c3_v195_p85 $&hi_c3_v195_p85 1u
meas dc vtrip_c3_v195_p85 when v(out3) = 0.975 rise = 1
let trip_mv_c3_v195_p85 = vtrip_c3_v195_p85 * 1e3
print trip_mv_c3_v195_p85
if abs(trip_mv_c3_v195_p85) > worst
let worst = abs(trip_mv_c3_v195_p85)
end
dc Vd4 -2m 2m 50u
meas dc vcoarse_c4_v195_p85 when v(out4) = 0.975 rise = 1
let lo_c4_v195_p85 = vcoarse_c4_v195_p85 - 55u
let hi_c4_v195_p85 = vcoarse_c4_v195_p85 + 55u
dc Vd4 $&lo_c4_v195_p85 $&hi_c4_v195_p85 1u
meas dc vtrip_c4_v195_p85 when v(out4) = 0.975 rise = 1
let trip_mv_c4_v195_p85 = vtrip_c4_v195_p85 * 1e3
print trip_mv_c4_v195_p85
if abs(trip_mv_c4_v195_p85) > worst
let worst = abs(trip_mv_c4_v195_p85)
end
let trip_worst_mv = worst
print trip_worst_mv
let trip_resolution_mv = 1u * 1e3
print trip_resolution_mv
.endc
.end
