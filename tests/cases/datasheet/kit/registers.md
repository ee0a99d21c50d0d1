# coqtile registers (stand-in)

Stand-in for the integration kit's register map, taken from the loop logic's register table
(first rows). The kit's own map replaces it.

| addr | name | bits | field | reset | access |
|---|---|---|---|---|---|
| 0 | CTRL | [2:0] | level | 0 | rw |
| | | [3] | en | 0 | rw |
| 1 | STATUS | [0] | lock | 0 | r |
| | | [1] | busy | 0 | r |
| 2 | INDEX | [2:0] | level addressed by 3-10 | 0 | rw |
