behavioural blocks with no wire load of their own
.subckt stage in out
r1 in out 1k
.ends
