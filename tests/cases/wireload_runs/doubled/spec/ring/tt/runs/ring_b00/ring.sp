ring test case
.include header.spice
.param cw=0.3f
.param band=0 vtune=0.3
.tran 1p 2n
.end
