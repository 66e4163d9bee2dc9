* ideal stand-ins for the trim mirrors, each output current (fixed units + code) times the width ratio of the reference current; the test puts in the cell names
.subckt NMOS_MIRROR iref out trim0 trim1 trim2 vdd vss
rsense iref vss 10k
bout out vss i = v(iref, vss) / 10k * 4 * (8 + u(v(trim0) - 0.6) + 2 * u(v(trim1) - 0.6) + 4 * u(v(trim2) - 0.6))
.ends

.subckt PMOS_MIRROR iref out trim0_b trim1_b trim2_b vdd vss
rsense vdd iref 10k
bout vdd out i = v(vdd, iref) / 10k * 4 * (8 + u(0.6 - v(trim0_b)) + 2 * u(0.6 - v(trim1_b)) + 4 * u(0.6 - v(trim2_b)))
.ends
