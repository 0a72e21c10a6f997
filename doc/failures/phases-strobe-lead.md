# Phases: strobe lead at the fast corners

With MOS capacitor loads of W = 2 um in the early delay cells, strobe fell only 2.86 ns ahead of p2e at ff_hot, short of 3 ns. At W = 2.6 um ff_hot passed, but ff at -40 C and 1.98 V gave 2.97 ns. The cause is that the delay cell is fastest cold at ff, not hot.

We set the loads to W = 3 um. The lead is then 3.27 ns at ff, -40 C, 1.98 V and 3.76 ns at ff_hot, and the longest non-overlap gap is 10.1 ns at ss, 105 C, 1.62 V.
