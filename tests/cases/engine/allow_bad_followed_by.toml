[[allow]]
pattern = "^Warning: singular matrix: .*$"
followed_by = "^Note: (unclosed$"
reason = "A followed_by pattern that does not compile must fail the whole list."
