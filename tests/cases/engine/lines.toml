# Lines as SendChar delivers them, each with the failure it gives on its own.
# Counts are of the lines kept in messages and of the measures marked failed.

[[case]]
line = "stdout Circuit: rc step"
failure = ""
kept = 0

[[case]]
line = "stderr out of interval"
failure = ""
kept = 1

[[case]]
line = "stdout meas tran tr2 trig v(in) val=2 rise=1 targ v(out) val=0.5 rise=1 failed!"
failure = ""
kept = 1
failed = ["tr2"]

[[case]]
line = " Reference value :  1.47050e-09\r"
failure = ""
kept = 0

[[case]]
line = "stderr Error: no such device or model name r9"
failure = "error: no such device or model name r9"
kept = 1

[[case]]
line = "stdout Error: measure  tr10  :"
failure = "error: measure  tr10  :"
kept = 1

[[case]]
line = "stderr Fatal error: BSIM4v5: mosfet x1.x0:nshort_model.40: Effective channel length <= 0"
failure = "error: BSIM4v5: mosfet x1.x0:nshort_model.40: Effective channel length <= 0"
kept = 1

[[case]]
line = "stdout Warning: Value of resistor r1 is too small"
failure = "warning: Value of resistor r1 is too small"
kept = 1

[[case]]
line = "stderr Note: v1: dc value used for op instead of transient time=0 value."
failure = "unknown: Note: v1: dc value used for op instead of transient time=0 value."
kept = 1

[[case]]
line = "stderr out of interval, and more"
failure = "unknown: out of interval, and more"
kept = 1

[[case]]
line = "a line without a stream"
failure = "unknown: a line without a stream"
kept = 1

[[case]]
line = "stderr Checking parameters for BSIM 4.5 model xdut.x27:nshort_model.48"
failure = ""
kept = 1

[[case]]
line = "stderr Checking parameters for BSIM 4.5 model xdut.x27:nshort_model.41"
failure = "unknown: Checking parameters for BSIM 4.5 model xdut.x27:nshort_model.41"
kept = 1

[[case]]
line = "stderr Warning: Eta0 = -0.0328129 is negative."
failure = ""
kept = 1

[[case]]
line = "stderr Warning: Eta0 = -0.0328128 is negative."
failure = "warning: Eta0 = -0.0328128 is negative."
kept = 1
