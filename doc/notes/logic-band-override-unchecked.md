# Logic: an overridden band was released without its edge check

With band_ovr enabled, the logic skipped the search, let the preset settle at VDD/2 for 16 cycles on the given band and released the loop, whatever the band's range. A band that cannot reach the target was released all the same. The loop then ran vctrl to the end of its travel, and where the plant's table, extended beyond the window, reached the target, lock was reported with vctrl outside the window.

The bench's override cases show it on the band tables of the extracted ring (model, with tables from the extracted layout). With the former logic and the former plant (`python3 -m logic.bench --cases-only` on a copy of 93e5c38 with rtl/ and model/plant.py of b93692b), an override written in lock at N = 10 on the tt -40 °C table to band 1, 5 or 6, none of which holds 500 MHz between 0.3·VDD and 0.7·VDD, reported lock again 162 to 202 cycles after the write. None of the 19 cases whose target lies beyond the overridden band set oor.

An enabled override now skips the search but not the edge check. After the settle, fb is counted over 64 cycles at VDD/2 as in a trial, that count picks the edge on the target's side, and the edge is checked with the same 128-cycle count and one-count guard as a searched band. A failed check sets oor with the loop open and the preset at VDD/2, and no move is made. In `make logic` on 93e5c38 every override case gives the outcome that the band's range on its table calls for: oor and no lock in the 19 cases beyond the band, and lock on the overridden band, with vctrl settled at 0.325 to 0.641·VDD, in the 6 cases inside it. One of the 19, band 0 at N = 12 written in lock on the ss -40 °C table, still fails its check that the loop was locked at the write, because on that table the loop never locks at 600 MHz (doc/notes/logic-range-ss-cold.md).
