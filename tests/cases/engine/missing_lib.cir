rc step with a library file that does not exist
.lib /nonexistent/asnear/missing.lib tt
r1 in out 1k
c1 out 0 1p
v1 in 0 pulse(0 1 1n 10p 10p 5n 10n)
.end
