* chebbiref_ana: the analog top of chebbiref (hand-written).
*
* One of each leaf cell (xschem schematics in cells/, netlisted by make into build/cells/), the four
* comparators written out (no m= on own cells). Every net between blocks is a real device's node.
* The core is drawn (layout/core.tcl): signoff simulates the netlist extracted from its layout, with
* its own wiring capacitance, so its own net VBODY carries no estimate here. The other blocks are not
* drawn yet, so the long nets between blocks carry estimated wire loads as small capacitors:
*   PG    runs from the core to the ladder, sensor, four comparators, output mirror and timer: about
*         0.5 mm of metal 1/2 at about 0.05 fF/um -> 25 fF.
*   T0..T4 from the ladder to the core's body switches, about 0.1 mm each -> 5 fF.
*   PX, PT from the core's two small pfet diodes to the output mirror and on to the timer beside it,
*         about 0.2 mm -> 10 fF.
*
* The junction between the core's isolated p-well (VBODY) and its deep n-well (VDD) is no drawn device
* (an extraction of the core gives none), so it sits here beside the core: the kit's p-well/DNW
* diode card as well_pw2dn (build/models/well_pw2dn.spice, written by spice/well_diode.py with the
* card's series resistance removed, on which ngspice cannot converge), with the drawn p-well's area
* and perimeter: 3137.6 um2 and 224.06 um, as `make layout` prints them (the n-well's hole inside the
* deep n-well, one piece of 56.35 x 55.68 um holding M1, the eight M2 units, M4, MT, MX, the stack,
* the cascodes and their dummies).
*   VS    from the sensor to four comparator inputs: 10 fF; TH1..TH4 ladder to one comparator: 5 fF.
*   SEL0..SEL4, EN, CMP0..CMP3 to and from the sequencer's boundary cells: 10 fF each.
*   VBE   from the watch's CTAT node to two watch comparators, about 0.2 mm -> 10 fF; WR0, WF0, WR1,
*         WF1 from the PTAT taps to one watch comparator each, about 0.1 mm -> 5 fF; Z0, Z1 to the
*         sequencer's boundary cells: 10 fF each.
*   TEN   from its boundary buffer to the timer: 10 fF; ITMR from the timer to its pin: 10 fF (the
*         timer capacitor outside the part is the user's).
*
* Ports: VDD VSS IOUT EN SEL0 SEL1 SEL2 SEL3 SEL4 CMP0 CMP1 CMP2 CMP3 ITMR TEN Z0 Z1 HOLD
*   EN high powers the sensor and comparators; SELk high joins tap Tk to the core pair's body;
*   CMP[k-1] is high when VS > THk (a thermometer word, bit 0 the lowest threshold);
*   TEN high turns on the timer output ITMR (about IOUT / 16, 250 nA into 0.2 to 1.2 V); TEN low
*   turns it off (under 1 nA out, under 10 nA of supply);
*   Z0, Z1: the temperature watch (runs whenever the part is powered): Z0 high above the cold trip
*   (near 0 C), Z1 high above the hot trip (near 45 C), each with its own hysteresis, rail to rail.
*   The watch compares PTAT taps of a stack of substrate self-cascode stages (cells/ptat.sch: WR for
*   the rising trip, WF for the falling one) with the VBE of a substrate pnp (cells/ctat.sch), both
*   outside the core's well and free of the current level to first order, through cells/watchcomp.sch.
*   HOLD (from the sequencer): high during a re-decision, from one edge before EN rises until the
*   load edge (or the latch edge when the code moves); cells/gatehold.sch then opens the switches
*   between the core's gate lines PG PX PT and the output mirror's and timer's PGH PXH PTH, whose
*   own gate capacitance holds the outputs while the sensor and comparators load PG. Low: PGH = PG,
*   PXH = PX, PTH = PT (no DC current through the switches).
*
* gatehold's three isolated p-wells (each switch with its dummy; body on the core's line, deep n-well
* at VDD) are no device of its schematic: their p-well/DNW junctions sit beside it here as
* well_pw2dn, estimated at 4 x 4 um each (area 16 um2, perimeter 16 um; the cell is not drawn yet).
*   HOLD from the sequencer's boundary cell to gatehold's input: 10 fF.

.subckt chebbiref_ana VDD VSS IOUT EN SEL0 SEL1 SEL2 SEL3 SEL4 CMP0 CMP1 CMP2 CMP3 ITMR TEN Z0 Z1 HOLD
Xcore   VDD VSS PG PX PT VBODY T0 T1 T2 T3 T4 SEL0 SEL1 SEL2 SEL3 SEL4 core
Xdpw    VBODY VDD well_pw2dn area=3137.6 perim=224.06
Xladder VDD VSS PG TH1 TH2 TH3 TH4 T0 T1 T2 T3 T4 ladder
Xsensor VDD VSS EN PG VS sensor
Xcomp1  VDD VSS EN PG VS TH1 CMP0 comp
Xcomp2  VDD VSS EN PG VS TH2 CMP1 comp
Xcomp3  VDD VSS EN PG VS TH3 CMP2 comp
Xcomp4  VDD VSS EN PG VS TH4 CMP3 comp
Xhold   VDD VSS HOLD PG PX PT PGH PXH PTH gatehold
Xdhg    PG VDD well_pw2dn area=16 perim=16
Xdhx    PX VDD well_pw2dn area=16 perim=16
Xdht    PT VDD well_pw2dn area=16 perim=16
Xout    VDD VSS PGH PXH PTH IOUT outmirror
Xtimer  VDD VSS PGH PXH PTH TEN ITMR timer
Xptat   VDD VSS PG WR0 WF0 WR1 WF1 ptat
Xctat   VDD VSS PG VBE ctat
Xwc0    VDD VSS PG VBE WR0 WF0 Z0 watchcomp
Xwc1    VDD VSS PG VBE WR1 WF1 Z1 watchcomp

* estimated wire loads (see the header)
Cw_pg    PG    VSS 25f
Cw_px    PX    VSS 10f
Cw_pt    PT    VSS 10f
Cw_t0    T0    VSS 5f
Cw_t1    T1    VSS 5f
Cw_t2    T2    VSS 5f
Cw_t3    T3    VSS 5f
Cw_t4    T4    VSS 5f
Cw_vs    VS    VSS 10f
Cw_th1   TH1   VSS 5f
Cw_th2   TH2   VSS 5f
Cw_th3   TH3   VSS 5f
Cw_th4   TH4   VSS 5f
Cw_sel0  SEL0  VSS 10f
Cw_sel1  SEL1  VSS 10f
Cw_sel2  SEL2  VSS 10f
Cw_sel3  SEL3  VSS 10f
Cw_sel4  SEL4  VSS 10f
Cw_en    EN    VSS 10f
Cw_cmp0  CMP0  VSS 10f
Cw_cmp1  CMP1  VSS 10f
Cw_cmp2  CMP2  VSS 10f
Cw_cmp3  CMP3  VSS 10f
Cw_ten   TEN   VSS 10f
Cw_itmr  ITMR  VSS 10f
Cw_vbe   VBE   VSS 10f
Cw_wr0   WR0   VSS 5f
Cw_wf0   WF0   VSS 5f
Cw_wr1   WR1   VSS 5f
Cw_wf1   WF1   VSS 5f
Cw_z0    Z0    VSS 10f
Cw_z1    Z1    VSS 10f
Cw_hold  HOLD  VSS 10f
.ends chebbiref_ana
