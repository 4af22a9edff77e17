# Model: bias lines take most of the jitter

The model's jitter estimate at 600 MHz (N = 12, 10 kHz to 25 MHz) on the cells of this tree meets the specification's 12 ps at every corner but misses the 10 ps stretch goal at tt and ss_hot. The bias lines, not the ring, take the largest share.

| corner | ring | bias lines | pump and filter | divider and detector | reference | total |
|---|---|---|---|---|---|---|
| tt | 4.09 | 9.58 | 3.58 | 0.06 | 0.38 | 11.02 ps |
| ss_hot | 7.64 | 7.11 | 2.92 | 0.05 | 0.26 | 10.85 ps |
| ff_cold | 3.96 | 8.47 | 2.99 | 0.06 | 0.45 | 9.83 ps |

The free-running ring estimate is -97.7 dBc/Hz at 1 MHz at tt (-96.7 at ss_hot, -96.8 at ff_cold), close to the ring's budget of -97. The bias lines' noise, in vctrl volts, is about 50 nV/√Hz white with a flicker corner near 1 MHz, against a budget of 3 ps. At the first attempt vn and vp were referred to vctrl one at a time and added as if fully correlated, which gave 11.5 ps for the lines and 12.8 ps in all at tt. The bench now weights vn and vp by their own gains from vctrl in one noise run, so their correlation is kept (9.6 ps for the lines). The fix lies in the bias block (gate lines of about 250 µA each), which is not in this tree yet.

The divider and detector share is a kT/C estimate on the detector's clock and pump-switch nodes (their wire estimates over the slews of the detector run). It leaves out the divider's inner stages and the device noise during each edge, so it is low against its 2 ps budget.
