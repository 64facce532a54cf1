.subckt lf in out vss

* integrating branch, zero near 0.5 MHz
R1 in zero {4.7k*rscale}
C1 zero vss {67p*cscale}
Cw_zero zero vss {cw}

* ripple capacitor, c1/c2 = 60
C2 in vss {1.1p*cscale}

* third pole near 100 MHz
* r3 includes the on resistance of the calref series switch and c3 the gate of the ring header
R3 in out {3.3k*rscale}
C3 out vss {0.49p*cscale}

.ends lf
