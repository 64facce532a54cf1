pump test case
.param code=7 cw=0.15f vout=0.325
.op
.end
