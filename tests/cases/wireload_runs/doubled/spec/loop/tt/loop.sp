loop test case
.include pll.sp
.param cw=0.3f
.control
run
.endc
.end
