loop test case
.include pll.sp
.param cw=0.15f
.control
run
.endc
.end
