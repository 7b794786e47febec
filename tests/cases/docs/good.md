# Rows

| name | value |
|---|---|
| a | `x \| y` |

```
| a pipe row in a code block |
```
