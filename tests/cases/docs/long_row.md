# Rows

| name | value |
|---|---|
| a | 1 | 2 |
