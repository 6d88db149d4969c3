# Piecewise drift at process points near the thresholds

Made by `make piecewise` (benches/piecewise.py, records/piecewise/piecewise.toml) on tree e4ffc9b:
the whole circuit (core extracted from its layout, the other blocks' schematics), each point mixed
from tt's header at its supply; a start-up at each zone's temperature gives that zone's decision;
the piecewise I(T) takes, at each temperature of a held sweep, the code the part holds in the zone
that the watch reads there; the worst over the three starting zones.

| point | decision at -30 / 22 / 75 C | box drift with the rule (new code only two or more steps away), ppm/C | every new decision taken, ppm/C |
|---|---|---|---|
| sf_rhigh | 1 / 1 / 1 | 12.50 | 12.50 |
| lhs07 | 2 / 2 / 2 | 7.35 | 7.35 |
| lhs20 | 2 / 2 / 2 | 12.78 | 12.78 |
| lhs05 | 3 / 3 / 3 | 8.39 | 8.39 |
| lhs24 | 3 / 3 / 3 | 6.02 | 6.02 |
| fs27 | 3 / 3 / 3 | 19.32 | 19.32 |

Worst with the rule: 19.32 ppm/C; with every new decision taken: 19.32 ppm/C.
