# Bias: operating point of the redesigned bias

The pump bench at ss_hot found no operating point at 27 °C. Dynamic gmin, true gmin and source stepping
all failed and ngspice's transient operating point stopped with "timestep too small" at xbias.enb, so the
pump rows gave no figure there (`signoff sim signoff/txpll.toml cp --corner ss_hot`). The bias alone with its
unit legs found its point by source stepping only, and gmin stepping failed from -40 to 28 °C at ss and
1.14 V (hand run of the bias cell at ten temperatures). The degenerated V-to-I, the filtered cascode gates and
the forcing amplifier give the Newton iteration a poor start from all-zero nodes.

A `.nodeset` of the amplifier output gx, the forcing node x, the cascode gates cn and cp and the lines vn and
vp at their mid-window values lets every case of the pump bench converge at ss_hot. It was first placed in
the bias cell, but there it broke the whole transistor loop: the loop bench's probe run at tt found its
operating point and then stopped at the first time step with "timestep too small" at the detector
(`signoff sim` of the loop bench at tt, and the same deck by hand). The same deck without the nodeset ran to
its end. So the guess now sits in the two decks that need it, the pump bench and the duty bench, and the
cell carries none. The duty bench gave the same figure for every sample with the guess as without it
(signoff sim of the duty bench at tt and ff_cold).
