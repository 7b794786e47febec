# Rows

| name | value |
|---|---|
| a | 1 |
| b |
