# Loop: the transistor runs' start on the extracted ring

The transistor runs of the loop bench (probe and transistor) started the ring with `.ic v(xdut.xring.node0)=0` beside the .ic of vctrl and vc1. With the extracted ring at ss_hot, the first operating point of the probe run failed dynamic and true gmin stepping and source stepping, and ngspice went on to its transient operating point, which had not ended after 40 minutes of the CI run of 0b543ef (and 49 minutes in a signoff sim of the loop bench at ss_hot). tt and ff_cold found their operating points and locked in that CI run.

Without the .ic on node0 the same deck's operating point is found by source stepping in 32 s of analysis, with vn at 0.2779 V, the lock point that the bias run gave. A five-stage ring has no static state that node0 held at 0 V agrees with, so the .ic sets against the stage that drives node0.

The runs now start from that operating point, with the ring at its balance point, and a 4 mA pull on node0 for 25 ps just after the start (about 100 fC) sets the ring going from the same phase in every run. In hand runs of the probe deck to 8 ns the ring's third rise came at 3.68 ns at ss_hot and 3.96 ns at tt. The probe and transistor runs share the start, so the reference edges that the bench places from the probe's fb edges keep their lead.
