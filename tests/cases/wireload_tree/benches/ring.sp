ring test case
.param cw=0.15f
.param band=0 vtune=0.3
.tran 1p 2n
.end
