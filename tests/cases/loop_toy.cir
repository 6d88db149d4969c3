loop_toy: a known loop for tests/test_loopgain.py (ngspice -b loop_toy.cir, run in this folder)
* Driver: E1 = -A v(b), A = 100, through Rs = 10 kOhm, with Cs = 1 nF at its output a.
* Load: Rl = 30 kOhm || Cl = 20 pF at b. The break sits between a and b, with the probes of
* benches/loop.py: Vinj (a to m), Vsense (m to b, 0 V), Iinj into m.
* Return ratio of the loop, loading kept:
*   T(s) = A / (1 + s Rs Cs) * Zl / (Zth + Zl),  Zth = Rs / (1 + s Rs Cs),  Zl = Rl / (1 + s Rl Cl)
* so T(0) = A Rl / (Rs + Rl) = 75, while Tv alone gives A + Rs/Rl and Ti alone (A + 1) Rl / Rs.
E1 e 0 b 0 -100
Rs e a 10k
Cs a 0 1n
Vinj m a DC 0 AC 1
Vsense m b DC 0
Iinj 0 m DC 0 AC 0
Rl b 0 30k
Cl b 0 20p
.control
set wr_singlescale
set wr_vecnames
ac dec 20 1 1g
wrdata loop_toy_v.txt v(a) v(b)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 1g
wrdata loop_toy_i.txt i(vinj) i(vsense)
.endc
.end
