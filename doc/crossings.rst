Crossing runs
=============

The sign-off corners pair slow devices with wcs passives at low supply, and
fast devices with bcs passives at high supply and -40 C. The specification's
ranges also allow the crossings in between, and we run each block's shortest
bench there once: rx_d2c for the receiver, dac_nol for the bias, trim DAC
and non-overlap, and output for the driver chains and switches. These runs
judge nothing, so they sit outside CI in their own configuration,
crossings/crossings.toml, which uses the same benches, cells and simulator
options as signoff/wavbolt.toml.

======================  =======  ======  ===========  ========
crossing                process  supply  temperature  passives
======================  =======  ======  ===========  ========
ss_low_cold             ss       1.08 V  -40 C        typical
ff_low_hot              ff       1.08 V  105 C        typical
ss_bcs                  ss       1.2 V   27 C         bcs
ff_wcs                  ff       1.2 V   27 C         wcs
======================  =======  ======  ===========  ========

Note that ss_low_cold differs from the sign-off corner ss_cold only in its
typical passives.

Running them
------------

``make crossings`` runs the three benches at the four crossings on three
cores (about 3 minutes) and writes the tables below to
build/crossings/tables.rst, through scripts/crossings.tcl. The script reads
every run log and stops with an error when a log or a figure is missing, so
a run that failed never leaves a blank or a zero in the tables. To refresh
this document, run the target and paste the tables in place of the ones
below, with the new commit.

Results
-------

Every figure below comes from one ``make crossings`` run on commit f3524c1,
on the schematic (transistor netlists with junction areas and estimated
wire loads, no layout). Each crossing is the nominal part; no mismatch
samples were run. The dac_nol and output tables come from the same run
and are unchanged from the run on commit b282f7c, since those blocks did
not change. The dac and nol blocks are being redesigned, so the
dac_nol table will be rerun on their new netlists.

The budgets are those of the architecture. Those of the trim DAC and the
non-overlap (code 0 at least 3 ps into overlap, code 15 at most 25 ps) hold
at 27 C and 1.2 V, so they apply to the ss_bcs and ff_wcs columns alone.
Supply budgets hold at tt and are given for scale.

======================================  =============  =============  =============  =============  =============
rx_d2c figure                           budget         ss_low_cold    ff_low_hot     ss_bcs         ff_wcs
======================================  =============  =============  =============  =============  =============
isolated high and low width error (ps)  at most 8      0.7 / 0.7      5.7 / 6.3      7.8 / 7.5      4.5 / 6.0
delay, rising / falling (ps)            printed        97.4 / 97.8    93.4 / 99.6    95.0 / 87.4    90.9 / 96.5
receiver tail source (V)                at least 0.15  0.169          0.323          0.203          0.294
d high / low (V)                        rails          1.071 / 0.006  1.048 / 0.024  1.155 / 0.020  1.191 / 0.009
valid after bias (ns)                   at most 20     3.93           3.93           4.76           3.93
rx and d2c supply (mW)                  5 at tt        3.04           3.39           3.95           3.92
======================================  =============  =============  =============  =============  =============

==============================================  ==========  ===========  ===========  ===========  ===========
dac_nol figure                                  budget      ss_low_cold  ff_low_hot   ss_bcs       ff_wcs
==============================================  ==========  ===========  ===========  ===========  ===========
non-overlap, code 0, rise / fall (ps)           -3 or less  -4.6 / -5.1  -3.4 / -3.2  -4.8 / -4.6  -3.8 / -3.4
non-overlap, code 8, rise / fall (ps)           printed     26.2 / 27.9  19.4 / 18.9  26.2 / 26.1  21.8 / 20.9
non-overlap, code 15, rise / fall (ps)          at most 25  36.6 / 38.1  27.8 / 26.6  37.2 / 36.6  31.9 / 30.1
largest pulse width error, codes 0, 8, 15 (ps)  at most 8   4.8          2.3          2.8          2.6
starved stage delay (ps)                        printed     63.7         45.5         54.1         43.9
dac and nol supply (mW)                         3 at tt     0.51         0.56         0.61         0.66
==============================================  ==========  ===========  ===========  ===========  ===========

==================================  ===========  ===========  ===========  ===========  ===========
output figure                       budget       ss_low_cold  ff_low_hot   ss_bcs       ff_wcs
==================================  ===========  ===========  ===========  ===========  ===========
P gate rise / fall, 10 to 90% (ps)  at most 45   33.0 / 39.4  30.7 / 33.9  28.9 / 33.9  22.9 / 26.7
N gate rise / fall, 10 to 90% (ps)  at most 45   39.9 / 34.2  32.9 / 31.6  36.4 / 28.7  26.7 / 23.1
on-resistance, P / N (ohm)          at most 8    5.09 / 4.64  3.82 / 5.15  4.66 / 4.07  3.16 / 3.86
switched capacitance (pF)           at most 0.7  0.589        0.595        0.581        0.588
output power (dBm)                  printed      5.22         5.32         6.11         6.30
drain efficiency (%)                printed      77.2         77.0         75.2         79.2
==================================  ===========  ===========  ===========  ===========  ===========

Budgets missed
--------------

**dac and nol, trim range: missed.** Code 15 gives 37.2 and 36.6 ps of
non-overlap at ss_bcs and 31.9 and 30.1 ps at ff_wcs, against at most 25 ps
at 27 C and 1.2 V. The same bench gives 34.8 and 33.5 ps at tt in the
sign-off configuration, so the miss does not come from the crossings.

**dac and nol, non-overlap drift: missed at ff_low_hot.** Taken against
ff_wcs, the nearest run at 27 C and 1.2 V, the non-overlap moves by -2.4
and -1.9 ps at code 8 and by -4.0 and -3.5 ps at code 15, against at most
2 ps. The reference carries wcs passives where ff_low_hot has typical ones,
so these drifts are approximate. Against ss_bcs, ss_low_cold stays within
1.8 ps at every code.

Code 8 lies within the +-4 ps untrimmed offset of the typical part at both
27 C crossings (24.2 and 23.5 ps at tt, 26.2 and 26.1 ps at ss_bcs, 21.8
and 20.9 ps at ff_wcs), and code 0 reaches at least 3.4 ps of overlap.

**rx and d2c: met at the crossings, with two remarks.** The isolated widths
stay within 8 ps in every nominal crossing, but ss_bcs comes within 0.2 ps
of the budget (7.8 ps, the isolated high pulse short). The sign-off
corners never pair slow devices with bcs passives, and the cause of this
error has not been traced yet. The high level of d lies 45 mV under the
supply at ss_bcs and 32 mV at ff_low_hot, against 21 to 26 mV at the
sign-off corners. We expect the bcs load resistors, which give the receiver
less swing and leave more of the d2c pair's current in the off diode, but
no run has separated that. Over the mismatch samples of the sign-off corners
the isolated widths stay within 8 ps except one sample at ss (8.6 ps), as
the design failure notes describe under Receiver, and the crossings ran no
samples.

**Output stage: met.** Gate edges, on-resistance and switched capacitance
are within their budgets at every crossing.
