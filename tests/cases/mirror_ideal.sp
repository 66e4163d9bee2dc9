* ideal stand-ins for the trim mirrors, each output current (fixed units + code) times the width ratio of the reference current; the test puts in the cell names
* at out = 0.6 V each gives exactly its code's current, around it a slope of 1/30.3 (nmos) or 1/45.6 (pmos) of that current per volt of headroom, and below a knee of headroom 0.4 V (nmos) or 0.35 V (pmos) a further fall of 1 or 2 times that current per volt
.subckt NMOS_MIRROR iref gate out trim0 trim1 trim2 vdd vss
rsense iref vss 10k
bout out vss i = v(iref, vss) / 10k * 4 * (8 + u(v(trim0) - 0.6) + 2 * u(v(trim1) - 0.6) + 4 * u(v(trim2) - 0.6))
+ * (1 + (v(out, vss) - 0.6) / 30.3 - max(0, 0.4 - v(out, vss)))
.ends

.subckt PMOS_MIRROR iref gate out trim0_b trim1_b trim2_b vdd vss
rsense vdd iref 10k
bout vdd out i = v(vdd, iref) / 10k * 4 * (8 + u(0.6 - v(trim0_b)) + 2 * u(0.6 - v(trim1_b)) + 4 * u(0.6 - v(trim2_b)))
+ * (1 + (v(vdd, out) - 0.6) / 45.6 - 2 * max(0, 0.35 - v(vdd, out)))
.ends
