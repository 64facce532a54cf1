loop test case with no wire load
.include pll.sp
.tran 1p 1n
.end
