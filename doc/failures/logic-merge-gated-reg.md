# logic: the search's registers bound to the level registers' column

Run: `make cosim` after the level registers and the search were rebuilt side by side.

Seen: Verilator in ngspice's vlnggen stopped on width warnings: the search's four gated_reg
instances (14, 14, 5 and 9 bits) met a gated_reg that had become an eight-entry column with
8-bit write enables and 8 x W outputs. The model's Verilator, which runs with -Wno-fatal, took
the low bits (entry 0 written and read) and the logic bench printed the same figures, so only the
cosim build showed it.

Cause: the level registers' rebuild changed gated_reg in place, and the search's rebuild used the
single-register gated_reg it had been given.

Fix: the column is its own module, level_column (rtl/level_column.sv), and gated_reg is the
single register again (commit 3be8d61). A lint of rtl/ with Verilator -Wall is clean of width
warnings; the cosim build, first in `.ci/run`, stops on them.
