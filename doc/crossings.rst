Crossing runs
=============

The sign-off corners pair slow devices with wcs passives at low supply, and
fast devices with bcs passives at high supply and -40 C. The specification's
ranges also allow the crossings in between, and each block's shortest
bench is run there once: rx_d2c for the receiver, dac_nol for the bias, trim DAC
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

Every figure below comes from one ``make crossings`` run of the design on
commit 9241fd8, with the core drawn and extracted (its fingers merged) and
every other block on the schematic (transistor netlists with junction areas
and estimated wire loads). Each crossing is the nominal part; no mismatch
samples were run.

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

==============================================  ==========  =============  ============  =============  =============
dac_nol figure                                  budget      ss_low_cold    ff_low_hot    ss_bcs         ff_wcs
==============================================  ==========  =============  ============  =============  =============
non-overlap, code 0, rise / fall (ps)           -3 or less  -32.7 / -20.5  -11.8 / -7.3  -27.9 / -16.9  -19.3 / -12.3
non-overlap, code 8, rise / fall (ps)           printed     20.1 / 22.0    15.0 / 15.0   19.5 / 19.1    17.4 / 16.2
non-overlap, code 15, rise / fall (ps)          at most 25  23.8 / 24.3    18.0 / 16.9   22.3 / 20.9    19.7 / 17.7
largest pulse width error, codes 0, 8, 15 (ps)  at most 8   5.6            2.8           3.9            3.8
starved stage delay (ps)                        printed     55.0           38.4          45.5           35.2
dac and nol supply (mW)                         3 at tt     1.87           2.34          2.48           3.09
==============================================  ==========  =============  ============  =============  =============

==================================  ===========  ===========  ===========  ===========  ===========
output figure                       budget       ss_low_cold  ff_low_hot   ss_bcs       ff_wcs
==================================  ===========  ===========  ===========  ===========  ===========
P gate rise / fall, 10 to 90% (ps)  at most 45   32.2 / 31.7  26.1 / 29.5  27.9 / 27.5  21.0 / 22.9
N gate rise / fall, 10 to 90% (ps)  at most 45   30.9 / 36.9  27.5 / 31.7  28.0 / 31.2  22.6 / 24.2
on-resistance, P / N (ohm)          at most 8    5.09 / 4.64  3.82 / 5.15  4.66 / 4.07  3.16 / 3.86
switched capacitance (pF)           at most 0.7  0.755        0.755        0.750        0.748
output power (dBm)                  printed      5.20         5.31         6.10         6.29
drain efficiency (%)                printed      73.9         73.9         71.8         76.0
==================================  ===========  ===========  ===========  ===========  ===========

Budgets missed
--------------

**dac and nol, non-overlap drift: missed by up to 1.4 ps.** Taken against
the nearest run at 27 C and 1.2 V of the same process, the non-overlap at
code 8 moves by +0.6 and +2.9 ps from ss_bcs to ss_low_cold and by -2.4 and
-1.2 ps from ff_wcs to ff_low_hot, and at code 15 by +1.5 and +3.4 ps and
by -1.7 and -0.8 ps, against at most 2 ps. The references carry bcs or wcs
passives where the low-supply crossings have typical ones, so these drifts
are approximate. The sign-off corners show the same trend, which is one of
the causes listed for the open nonoverlap row.

**Output stage, switched capacitance: missed.** The extracted core puts
0.75 pF on SW against the 0.7 pF budget, mostly the wiring between the SW
and VDDPA strips inside the switch fingers. Drain efficiency at the sign-off
corners stays between 74.0 and 76.4%, so no row is affected.

**Met.** The trim range holds at both 27 C crossings: code 0 lies 12.3 ps
or more into overlap and code 15 reaches at most 22.3 ps. The isolated
widths through dac and nol stay within 5.6 ps, gate edges within 36.9 ps
and on-resistance within 5.15 ohm. The rx and d2c rows are unchanged from
the run before the nol redesign: the isolated widths stay within 8 ps, but
ss_bcs comes within 0.2 ps of the budget (7.8 ps, the isolated high pulse
short), and the high level of d lies 45 mV under the supply at ss_bcs and
32 mV at ff_low_hot, against 21 to 26 mV at the sign-off corners. The likely cause is
the bcs load resistors, which give the receiver less swing, but no run has
separated that, and the crossings ran no samples.
