# Logic bench: the Verilator build of 36 copies compiled for over ten minutes

The bench closes many loops in one simulation, one copy of the logic per loop. Built through the cocotb runner, the array of 36 copies was still compiling one file (the symbol table, 840 kB of C++) after eleven minutes on two cores.

The runner always passes --public-flat-rw, which gives every signal of every copy a VPI entry. The bench reads and drives only the array's ports, so logic/sim.py now runs Verilator itself with --vpi, marks the ports public in the testbench, and leaves the copies' own signals private. Fifty copies now build in about a minute, and the array runs 50 loops at a time, in batches, so the build stays that size.
