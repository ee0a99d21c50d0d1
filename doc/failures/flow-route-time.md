# flow: the detailed router takes most of the flow's time, and a larger die does not shorten it

Run: flow/run.py to the end (`make flow`), NUM_CORES as given.

Seen: the routed run of 0653a1d (runs/flow.txt, 3 cores, 40 % utilization, placement density
0.6, routability-driven) took 43.7 minutes wall, 34.6 of them in the detailed router: 15,069
violations after its first iteration, then 913, 279, 39 and 0. The bench's budget is 20 minutes on
2 cores. A trial of a1b08fa on 2 cores with the die at 25 % utilization and density 0.45 (the
committed configuration otherwise; a second router ran beside it for part of the time) took 46.5
minutes, 25.7 in the detailed router: 11,662 violations after the first iteration (6,492 of them
met1 shorts) although global routing used only 32 % of met1 and 35 % of met2, then 6,977, 951
and 0. The larger die lengthened the code path (16.1 ns from q against 14.4) and raised the
logic's power (5.08 mW, the clock tree 2.57 of it), so the committed configuration stays at 40 %.

Cause: not traced. The router's first iteration leaves thousands of met1 shorts at low global
congestion, so the time goes to pin access and local repair, not to global congestion; each
iteration takes 5-6 minutes on 2 cores at 14,500-15,700 cells.

Fix: none yet. The flow stays outside the CI run (signoff/pending, flow). Left to try: fewer
cells (logic-size, 8,000 against today's 14,600), the hold buffers on the q and register inputs
placed by the repair, and the router's pin-access settings.
