# logic: the wrapper held the presets for five cycles after the loop's first correction

Run: `make -f tests/logic/logic.mk unit-cosim`, first run with the register block (restore start
through the wrapper).

Seen: the integrator moved on rise 8, but the DCO kept the preset fine until rise 13.

Cause: the wrapper drove the presets until the logic's eoc registers equalled them. The restored
codes cross by the handshake, and the direct path, which started two cycles later, overwrote
them at the same eoc, so the eoc registers never held the presets and the wrapper waited until
an unrelated match.

Fix: the wrapper follows the logic from the first time its eoc registers leave their reset value
(or equal the presets), combinationally, so the first load reaches the DCO at its own eoc.
