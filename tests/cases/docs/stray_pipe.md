# Rows

| name | value |
| a | 1 |
