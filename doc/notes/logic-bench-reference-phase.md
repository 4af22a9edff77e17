# Logic bench: the refused-ndiv case compared lock times at different start phases

The case that writes ndiv with 13 and then 7 checks that the refused writes do not restart the search, by comparing its lock cycle with that of the reference loop at N = 12. In the first full run it failed with lock at 11.56 µs against 11.58 µs, because each loop draws its own fb start phase from the seeded generator and the acquisition time follows the phase.

The case now takes the reference loop's start phase, so any difference in the lock cycle comes from the logic.
