.subckt lf in out vss

* integrating branch, zero near 0.5 MHz
R1 in zero {4.7k*rscale}
C1 zero vss {67p*cscale}
Cw_zero zero vss {cw}

* ripple capacitor, c1/c2 = 60
C2 in vss {1.1p*cscale}

* third pole near 100 MHz
* r3 halved and c3 doubled at the same pole, for half the noise power of r3
* r3 includes the on resistance of the calref series switch and c3 the gate of the ring header
R3 in out {1.65k*rscale}
C3 out vss {0.98p*cscale}

.ends lf
