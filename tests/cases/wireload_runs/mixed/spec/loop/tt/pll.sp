* joined netlist, included by the loop deck
.subckt pll in out vss
c1 out vss {cw}
.ends
