# Detector bench: the fb-leading window cases test the up path

Each window case of the pfd bench starts from the operating point with ref and fb low, and fb's first edge comes one period after ref's first edge, shifted by the case's offset. The first ref edge therefore raises up alone, and the first fb edge resets it. For lead2 the next edge is then ref, 2 ns after fb, and the detector settles with the reference leading by 18 ns instead of fb leading by 2 ns. In a hand run of the bench at tt, up was high for 18.29 ns and dn for 0.27 ns in the third cycle of lead2, and lead10 gave 10.32 ns of up. Both cases read lockwin = 1 through the late_up flop, so the late_dn flop, which must flag fb leading, is not exercised by any case that expects a flag. The 0.2 ns cases are not affected, because their first ref edge after the reset falls inside the reset pulse.

The same hand run with ref's first edge moved to 25 ns, so that fb's shifted edge comes first in the lead cases, gave the intended pulses: lead2 gave 2.26 ns of dn and 0.27 ns of up from 3 ns before to 6 ns after the second ref edge, lead10 gave 3.72 ns of dn (high until that edge) and 0.27 ns of up, and late_dn flagged both. Every lockwin figure stayed the same (lead2, lead10 and lag2 at 1, lead02 and lag02 at 0). The detector's flops came out of the operating point low (upq and dnq near 0 V), which the moved reference relies on.

The window cases now move ref's first edge to 25 ns, keep fb's edges where they were, and read lockwin 6 ns after the second ref edge instead of the third, so the runs keep their 53 ns. Each case also prints the widths of its second up and dn pulses, which show the side the detector settled on. At tt (signoff sim of the pfd bench, schematic) lead2 gave 2255 ps of dn against 268 ps of up, lead10 10229 ps of dn against 266 ps, and lag2 2291 ps of up against 270 ps of dn. The 0.2 ns cases gave 452 ps of dn (lead02) and 508 ps of up (lag02), and every lockwin figure read as before (lead2, lead10 and lag2 at 1, lead02 and lag02 at 0).

The deck has no known-answer test on an ideal detector yet, so the window cases are checked only by the printed pulse widths of each run.
