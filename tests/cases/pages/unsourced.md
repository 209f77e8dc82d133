# A case page

| Figure | tt | ss |
|---|---|---|
| Evaluate delay | 86.9 ps | 140.5 ps |
