[[allow]]
pattern = "out of interval"
reason = "meas companion line"
stream = "stderr"
