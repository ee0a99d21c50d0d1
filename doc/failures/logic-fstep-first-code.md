# logic: the frequency step took the codes' reset value as the fine in effect

Run: `make -f tests/logic/logic.mk unit-cosim` with the plant's start moved one reference cycle
earlier (fb 300 ps late at rise 7), so that two in-range codes came before the restored codes'
handshake had finished.

Seen: the integrator went to 0 on the second in-range code; the DCO ran at fine 0 and the loop
slipped cycles for the rest of the run.

Cause: the frequency step read the fine in effect as the offered code one cycle back. Before the
first handshake completes that register still holds its reset value 0, which never reached the
DCO (the wrapper drove the presets).

Fix: a register follows the fine in effect: the restored code on a load, the offered code one
cycle after a direct crossing, and the handshake's code once it is acknowledged.
