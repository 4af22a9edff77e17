# Logic bench: the fb source read its edge times while the bench rewrote them

The first closed-loop run of the logic bench (a synthetic band table, N = 12, target 600 MHz) kept band 1 with its upper edge checked, where band 2 was nearer the target. Reading the logic's counters through the simulator showed trial counts 8 to 12 % above the plant's own count of fb edges (99 counts at band 4 where the plant gave 89.6).

The fb source in the testbench (tb/fb_source.sv) starts at each ref edge and waits out the edge times one by one, reading the times and their number after each wait. The Python side writes the next cycle's times at the falling edge, in the middle of the cycle, so the second half of every cycle was played from the next cycle's list and extra edges reached the fb counter.

The fb source now copies the level, the number of toggles and the times at the ref edge and plays only that copy. The same run then kept band 2 and released from the low preset, as an Icarus run of the logic against a fixed fb clock had done.
