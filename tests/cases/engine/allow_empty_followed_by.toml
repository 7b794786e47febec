[[allow]]
pattern = "^Warning: singular matrix: .*$"
followed_by = ""
reason = "An empty followed_by pattern would allow the line after anything, so it must fail the whole list."
