# coqtile start-up (stand-in)

Stand-in for the kit's generated start-up timing. The kit's own table, by phase and level from
the loop model's start-up, replaces it.

| corner | cold start, eight levels |
|---|---|
| tt | 11.1 ms |
| ss | 11.1 ms |
| ff | 11.1 ms |
