# logic: a unit testbench passed the step's sums on unknown values

Run: `make logic-unit`, tb_filter_sum, after filter_sum took the step's places as a port.

Seen: 0 failures, although the testbench left the new port amount_step unconnected.

Cause: the checks compared with !=, and a comparison with an unknown sum is unknown, which an if
takes as false, so every case with the step's places passed unchecked.

Fix: the testbench drives the port and compares with !== (commit 304d757); the filter of that
commit and the one before it both give 0 failures on its 50,000 cases.
