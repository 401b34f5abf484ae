| Row | Limit |
|---|---|
| the loop locks | at least 1 |
