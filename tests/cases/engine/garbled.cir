rc step with a garbled element line
r1 in out 1k
c1 out 0 1p
q1 out in junk
v1 in 0 pulse(0 1 1n 10p 10p 5n 10n)
.end
