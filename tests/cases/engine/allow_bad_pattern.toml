[[allow]]
pattern = "(unclosed"
reason = "a pattern that does not compile"
