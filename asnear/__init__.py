"""asnear: near- and subthreshold delay distributions of standard cells."""
