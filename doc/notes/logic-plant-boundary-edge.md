# Plant: an fb edge on the ref edge was lost, and lock dropped after 400 cycles

In the first closed-loop run of the plant and the logic, a locked loop lost lock after about 400 cycles of lock with lockwin clean before it.

At lock the plant's ideal detector puts the fb edge on the ref edge. The plant looked for the next half-cycle crossing with a small tolerance on the divided phase, so a crossing that fell within 1e-9 of an fb cycle ahead was skipped, and a crossing that fell exactly on the end of a reference cycle was left out of both cycles. The logic then counted an fb edge that the detector had not seen, and the running count left its bound.

The crossing search now has no tolerance, a crossing at the end of a cycle belongs to that cycle (its toggle is placed 1 ps before the next ref edge), and the phase advanced without a crossing is held below the next crossing, so rounding can never pass an edge unrecorded. The same run then held lock to its end.
