[[allow]]
pattern = "out of interval"
reason = "  "
