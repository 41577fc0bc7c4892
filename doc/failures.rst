Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. The
runs named are block or whole-macro benches on the schematic.

Receiver (rx, d2c)
------------------

d2c as a mirror-loaded pair read by an inverter
   Cause: the low level of the amplifier output follows the receiver's output
   common mode, so the inverter threshold sat off the middle of the swing.
   The duty-cycle skew was 27 ps at tt and 38 ps at ff (rx_d2c bench).
   Fix: a rail-to-rail output node, sourced by a PMOS mirror and sunk by an
   NMOS mirror.

d2c sink mirror at a gain of 1.0
   Cause: the falling edge passes one mirror more than the rising edge, so it
   was 15 to 26 ps slower, worst at ss_cold.
   Fix: a sink mirror gain of 1.2 (5 um diode, 6 um output), which centres the
   skew over the corners. A gain of 1.3 overshot at tt and ff.

Termination of 69 ohm per side
   Cause: the rppd head resistance (about 17.5 ohm per resistor at 4 um width)
   was left out of the first sizing (w = 4 um, l = 0.8 um).
   Fix: w = 6 um, l = 0.89 um, about 50 ohm at typical, 54.5 ohm at wcs and
   46.7 ohm at bcs.

Receiver tail source node at 0.150 V at ss_cold
   Cause: the pair's gate-source voltage at 0.8 V common mode, slow and cold.
   Fix: the pair widened from 30 um to 40 um, which gives 0.170 V.

Receiver delay of 150 ps at tt
   Cause: the first d2c ended in two buffer inverters after its mirrors, and
   the whole macro's latency reached 597 ps at tt against 600 ps at every
   corner.
   Fix: a push-pull d2c output driven by its mirrors alone (source gain 1.4,
   sink gain 1.8), 83 to 86 ps at tt and at most 102 ps at every corner. The
   edges of d are slower (95 ps rising at tt), which gives back part of the
   gain in the nol reader.

d2c output 60 mV short of the supply
   Cause: the diode drop pushed the on side of the pair into triode, so the
   off side kept conducting.
   Fix: 20 um diode loads and a 1.2 mA tail. A bleed current into the diode
   nodes made it worse and was dropped.

Output balance of the push-pull d2c
   Cause: the duty-cycle skew moves about 12 ps for a 15% change in the
   source or sink mirror gain.
   Fix: gains tuned at tt and ss. Mismatch samples will use part of the
   20 ps skew budget, which no row measures yet.

Width distortion of isolated pulses in d2c, 8 ps budget
   Cause, corners: at ss_cold the falling delay was 11.6 ps longer than the
   rising one and the isolated low pulse lost 14.2 ps, while at ff the rising
   delay was 6.9 ps longer (rx_d2c bench). Runs at single process, supply,
   temperature and passive steps from tt put about 4 ps on each of supply
   (1.08 against 1.32 V), temperature (-40 against 105 C), process (ss
   against ff) and passives (wcs against bcs), all in the same direction:
   less headroom slows the falling edge. The falling edge passes the PMOS
   copy mirror, whose drain sits one NMOS Vgs above ground while its diode
   sits at the full PMOS Vgs. With d held at mid-supply the copy gain was
   0.72 at ff and 0.56 at ss_cold, against 1.34 and 1.23 for the pull-up
   mirror and 2.17 and 2.07 for the NMOS sink mirror. A diagnostic run that
   replaced the copy device by a behavioural current source cut the corner
   spread of the isolated high width from 16 ps to 4 ps, so the copy mirror
   sets the spread. The off diode also carried 81 uA at ff and 4 uA at
   ss_cold, so each mirror turned on from a different point.

   Cause, mismatch: 3.5 to 4 ps sigma on each isolated width over the 8
   samples. Gate-offset and length steps of one device at a time give
   2.3 ps from threshold mismatch (the 8 um sink diode 1.5 ps, the 18 um sink
   1.1 ps, the pair 0.8 ps each) and 2.6 ps from length mismatch, which the
   kit draws as 2 nm a device whatever its width (the pull-up mirror 1.5 ps,
   the copy 1.2 ps, the diodes 0.9 ps each). At 0.13 um only a longer
   channel reduces the second part.

   Fix, in part: a floor current of about 60 uA in each PMOS diode (3 um
   NMOS from ``ibn``), with the pair widened from 16 um to 20 um. The
   nominal corners now lie within 8.6 ps and ss_cold is 7 ps faster, but
   the corner spread (about 16 ps) and the mismatch remain, so the budget
   is still missed over the samples at tt, ss_cold and ff.

   ======== ======================= ======================= ===================
   corner   before: high, low (ps)  after: high, low (ps)   after, 8 samples
   ======== ======================= ======================= ===================
   tt       274.5, 280.8            272.9, 282.5            266.0 to 289.4
   ss       279.7, 274.8            278.2, 277.0            270.2 to 284.9
   ss_cold  286.4, 263.6            285.0, 270.2            268.1 to 286.9
   ff       270.7, 284.7            269.2, 286.3            262.2 to 293.3
   ======== ======================= ======================= ===================

   Before the change the 8 samples spanned 259.1 to 289.3 ps at ss_cold,
   268.3 to 287.0 ps at tt, 271.4 to 283.4 ps at ss and 263.9 to 291.5 ps
   at ff. Rising and falling delays went from 85.7 and 82.5 ps to 86.5 and
   81.7 ps at tt, from 90.9 and 102.5 ps to 88.0 and 95.4 ps at ss_cold, and
   from 82.5 and 75.6 ps to 83.8 and 75.2 ps at ff. Supply at tt went from
   3.80 to 4.18 mW. The floor current in the sink mirror costs level at d:
   its high level lies 46 mV under the supply at tt (27 mV before).

   Attempts that were not kept, each on all four corners:

   ====================================== =========================================
   change                                 result
   ====================================== =========================================
   sink or pull-up mirror gain +-15%,     moves the centre by 9 to 12 ps, the
   sink mirror half or twice the area     corner spread stays 14 to 18 ps
   20 to 40 fF from ``up`` to ``sink``    spread 15 ps
   resistor of 150 to 500 ohm in the      centre moves, spread unchanged, since
   diode drains                           the drop grows with current at ff
   every mirror at l = 0.26 um            mid-supply gain drift 19% against 29%,
                                          but 170 ps delay at tt
   second pair, folded into the NMOS      the sink current is the difference of
   sink diode                             two currents, 30 ps for 20% of one
   constant pull-down from ``ibn``        spread 13 to 44 ps, the d2c tail is in
                                          triode at ss_cold
   complementary second output averaged   worst 4.5 ps nominal, delay 106 ps at
   onto d through an inverter             tt and 122 ps at ss_cold
   PMOS with its gate at vss between the  worst 5.5 ps nominal and 11.6 ps over
   pull-up and d (30 um, pull-up 32 um,   the samples, but 8 to 16 ps more
   with the floor currents)               delay and d 67 mV under 1.2 V at tt
   ====================================== =========================================

   The pass device weakens the pull-up at low supply, cold and slow by about
   as much as the copy mirror weakens the pull-down, which is why it evens
   out the corners. It was not kept because of its delay. The open cure is
   a pull-down path that does not stack a PMOS and an NMOS Vgs, together
   with longer mirror channels, at a delay no longer than today's.

Copy mirror in triode at ss_cold
   Cause: operating points with d held at mid-supply and the pair fully
   steered show the copy mirror's drain-source voltage at 0.25 V against a
   saturation voltage of 0.30 V at ss_cold (0.39 against 0.36 V at tt, 0.52
   against 0.34 V at ff). The 8 um sink diode runs at about 125 uA/um and
   sits at 0.8 V or more, and the PMOS diodes drop 0.84 V at tt. Edge
   times of each node at the isolated high pulse showed where the corners
   part: from ``up`` to the rise of d took 48 ps at ss_cold and 50 ps at ff,
   while the falling path through ``down``, ``sink`` and d took 71 ps at
   ss_cold against 53 ps at ff.

   Fix: the copy mirror alone at 0.18 um and 22 um, with its diode left at
   0.13 um. Its gain at mid-supply now spans 0.61 to 0.68 over the corners
   (0.54 to 0.72 before), and the isolated widths at the four corners lie
   within 2.1 ps. A sweep of the copy length with its width set for the same
   centre gave these isolated high errors at ss_cold and ff (rx_d2c bench):

   ================== =================== ======================== ==============
   copy               ss_cold, ff (ps)    spread, ss_cold - ff     delay at tt
   ================== =================== ======================== ==============
   0.13 um, 16 um     +7.2, -8.6          15.8                     82 to 86 ps
   0.16 um, 20 um     +0.2, -4.7          4.9                      85 to 89 ps
   0.18 um, 22 um     -2.3, -3.4          1.1                      88 to 90 ps
   0.20 um, 24 um     -4.7, -3.2          -1.5                     90 to 92 ps
   0.26 um, 32 um     -15.8, -8.9         -6.9                     94 to 102 ps
   ================== =================== ======================== ==============

d high level 46 mV under the supply
   Cause: with d high the off diode carried 103 uA at tt, of which only
   29 uA was the floor current; the other 74 uA was pair current that the
   receiver's 0.36 V differential swing did not steer off. The sink copies
   it at about 3.7 times (its drain at 1.16 V against 0.53 V for the sink
   diode), and the pull-up in triode dropped 40 mV carrying it.
   Fix: the floor current halved to about 30 uA (1.5 um) and the receiver
   loads raised from 500 to 550 ohm (l = 3.95 um), which leaves d 23 mV
   under the supply at tt and 21 to 26 mV at the other corners. Loads of
   600 ohm gave 4 mV but 109 to 114 ps of delay at ss.

   Attempts that were not kept, each on the nominal corners:

   ====================================== =========================================
   change                                 result
   ====================================== =========================================
   sink diode 16 um and sink 36 um        spread 18.8 ps, rising delay up by 11 to
                                          13 ps
   sink diode and sink at 0.26 um         spread 18.5 ps, delay 113 ps at tt
   copy mirror and its diode both at      spread 8.9 ps, delay 103 to 106 ps at tt
   0.26 um
   no floor current / 6 um floor devices  spread 15.1 / 16.3 ps with the 0.13 um
                                          copy
   pair at 40 um                          spread 16.5 ps
   NMOS from ``ibn`` drawing 20 to 80 uA  d within 5 mV of the supply at 3 um, but
   out of the sink diode (1 to 4 um)      the falling delay grew by 10 to 14 ps
                                          and the isolated low pulse at ss_cold
                                          lost 32 ps; at 1.5 um d was still 21 mV
                                          under
   sink diode 12 um, sink 27 um (with the nominal corners within 4.3 ps, worst of
   0.18 um copy)                          8 samples at tt 8.3 ps, delay up by 6 ps
   diodes and pull-up at 0.15 um, 23 and  spread 9.4 ps, worst of 8 samples at tt
   32 um (with the 0.18 um copy)          10.7 ps
   ====================================== =========================================

   Results on the kept design (rx_d2c bench, errors against 277.78 ps):

   ======== =========================== ================== ============== ===============
   corner   high, low error (ps)        rise, fall (ps)    d high, low    8 samples,
                                                           (V)            worst error
   ======== =========================== ================== ============== ===============
   tt       0.1, 0.6                    92.2, 92.6         1.177, 0.014   6.6 ps
   ss       1.0, 0.5                    106.7, 106.8       1.054, 0.013   8.6 ps
   ss_cold  0.3, 2.1                    99.7, 101.3        1.073, 0.004   6.6 ps
   ff       0.9, 0.4                    87.6, 87.1         1.299, 0.014   7.6 ps
   ======== =========================== ================== ============== ===============

   The corners are met. Mismatch is still about 3.3 ps sigma on each
   isolated width, so one sample of eight at ss misses the 8 ps by 0.6 ps.
   Neither larger sink devices nor longer diodes cut it without costing
   delay. Delays rose by 4 to 12 ps (the longer copy 4 to 6 ps, the smaller
   floor 1 to 2 ps, the receiver loads 1 to 4 ps), and the longest, at ss,
   went from 96.8 to 106.8 ps. The supply fell to 3.93 mW at tt and the
   receiver tail stays at 0.168 V at ss_cold. The crossing runs (see
   Crossing runs, Results) give 7.8 ps at ss_bcs, with d 45 mV under the
   supply there, and the cause has not been traced.

Output stage (drvp, drvn, core)
-------------------------------

Switch gate edges of 88 to 140 ps with two-stage drivers
   Cause: the reader and one 8u/16u stage cannot feed a final driver large
   enough for a 520 um PMOS switch. At ss the P gate edges stayed above
   115 ps for every final driver from 40u/100u to 90u/220u, and the whole
   macro's latency reached 597 ps at tt (typ bench), against 600 ps at every
   corner.
   Fix: two more taper stages in each driver chain (reader, 8u/16u, then
   28u/56u and 90u/180u on the P side), which gives 26 to 44.6 ps edges at
   tt and ss for 5.99 mW on VDD at tt (output bench). The extra stages cost
   10 to 28 ps more delay than the sharper edges save.

Equal driver chains made the N side 21 ps fast
   Cause: the N switch has about a third of the P switch's gate load.
   Fix: the N chain is scaled down from stage 3, with a small dummy gate load
   on its stage-2 output and a wide stage-4 pull-up to match both edges.

Turn-on gate edges of 52 to 56 ps at ss
   Cause: the gate-drain charge from a moving SW works against the pull that
   turns each switch on.
   Fix: that pull is the wide side of each final driver (190 um NMOS for the
   P gate, 190 um PMOS for the N gate).

P and N chain delays drifting apart at ss
   Cause: the P gate's turn-on plateau coincides with SW rising while the N
   switch is still partly on, so the P delay depends on the N timing. With a
   24 um NMOS in the N final driver the rising-edge skew moved from 2.5 ps at
   tt to 5.9 ps at ss.
   Fix: the N final driver's NMOS reduced to 22 um.

P and N chains parted by the extracted core
   Cause: the core's extracted input bars add about 77 fF on the P final
   driver's input and 36 fF on the N one, so chains matched on the schematic
   no longer matched. With the extracted core the output bench gave skews
   (P delay minus N delay, rise/fall) of -0.78/-3.42 ps at tt, -2.62/-5.71
   at ss, -1.88/-6.73 at ss_cold and -0.91/-1.29 at ff, and the N gate fall
   at ss took 45.6 ps.
   Fix: drvn re-tapered. The stage-2 dummies are gone, stage 2 is 6u/12u,
   stage 3 20u/44u and stage 4 50u/240u. The skews are now 0.13/0.18 ps at
   tt, -0.56/-1.07 at ss, -0.66/-0.79 at ss_cold and 0.47/1.17 at ff, every
   gate edge at ss is 43.2 ps or less, and VDD takes 5.53 mW at tt against
   5.42 mW before. Drain efficiency is 74.49% against 74.53%, and the chain
   delays are unchanged within 4 ps. The weights were found from one-step
   changes of each N width at all four corners. A first solve that cut the
   stage-3 NMOS to 13u slowed the N rising edge by 13 ps at tt and 24 ps at
   ss, with 50 ps N gate falls at ss.
   The cw bench at tt on this drvn stops the trim search at code 1, with
   1.35 and 2.74 ps of non-overlap, 6.33 dBm, 74.08% drain efficiency and
   16.15 mW in all, so the non-overlap row stays open.

Skew spread of 2.8 to 3.3 ps sigma between the chains
   Cause: over the 8 tt samples of the output bench the skew had a sigma of
   2.85 ps on the rising edge and 3.31 ps on the falling edge. The worst
   sample read -10.2 ps, and the two edges of one sample parted with a sigma
   of 5.9 ps, because a chain that is slow on one edge adds to one
   non-overlap and takes from the other. To find the devices, each one was
   perturbed in a nominal tt run by one sigma of threshold (a gate offset),
   of length (2 nm) and of mobility, and the squares were summed. That estimate
   (2.89/3.49 ps) agrees with the samples. It shows that the PMOS length
   error sets most of it. At minimum length a 2 nm error moves the PMOS
   current by 2.5% (0.3% for the NMOS, whose threshold term dominates), and
   every stage led by a PMOS carries about 3% of its delay. The reader adds
   1.10/1.55 ps for each chain at its 8u/16u load.
   Fix, in part: the drvn re-taper above. Its stage 3 now drives a fanout of
   about 5 instead of 5.4 with a stronger pull-up, and the lighter stage 2
   eases the reader. The 8-sample sigma is 2.48/2.61 ps, the worst sample
   4.0/-4.2 ps, and the rise-minus-fall sigma 4.4 ps. The target of about
   1.5 ps is not met. Attempts, each with the estimate of one chain
   (P chain at first 2.15/2.28 ps):

   ============================================== ============ ==================
   Change                                         Estimate, ps Other effect
   ============================================== ============ ==================
   PMOS 0.15u in stage 2, 0.18u in stages 3 and 4 3.23/3.71    both chains 65 ps slower
   PMOS 0.15u in stages 3 and 4, widths x1.25     2.38/2.54    P chain 22 ps slower
   PMOS 0.15u in stage 4 only                     2.15/2.38    P chain 8 ps slower
   P stage 2 at 6u/12u, stage 3 at 24u/48u        2.14/2.25    reader 0.90/1.32
   PMOS three times the NMOS in stages 2 and 3    2.10/2.31    P fall 14 ps slower
   drvn stage 3 20u/48u, no dummies               1.99/2.22    N chain was 1.92/2.57
   ============================================== ============ ==================

   A longer channel costs more delay than it saves in current error, since
   the spread follows the stage delay. The reader's share depends on its
   load. Halving stage 2 to 4u/8u gives 0.69/1.08 ps for each chain, doubling
   it 1.81/2.47 ps. The reader cell and its load are kept as nol's.

   Contributors, sigma of the non-overlap over the 8 tt samples with
   mismatch in one group at a time (rise/fall, ps). The draws differ between
   the two netlists, so small changes are within the scatter of 8 samples.

   ============================== ============ ============
   Group                          Before       After
   ============================== ============ ============
   reader (stage 1)               1.19/1.44    1.17/1.30
   stage 2 (with drvn dummies)    1.28/0.80    1.63/1.24
   stage 3                        0.48/2.48    1.00/3.06
   stage 4                        0.87/0.79    0.79/0.72
   final drivers                  0.23/0.44    0.22/0.44
   switches                       0.13/0.10    0.13/0.10
   all                            2.84/3.30    2.47/2.60
   ============================== ============ ============

Whole macro
-----------

Input-to-SW latency over 600 ps at ss and ss_cold
   Cause: the path holds about thirteen inverting stages (receiver, d2c
   mirrors, four nol stages, four driver stages and the final driver), at
   45 to 70 ps each at 1.08 V. The typ bench measured 502 ps at tt and
   709 ps at ss, where the 600 ps sampling window counts every bit as an
   error.
   The window was the project's own choice, since the specification bounds no
   latency, and every bit was right when sampled at the measured latency.
   Fix: the typ bench now samples at the latency of the first SW edge after
   the isolated preamble bit, accepted from 0 to 1.5 ns and printed. The 24
   zeros on each side of that bit keep the alignment unique over the whole
   window. With it, `signoff sim signoff/wavbolt.toml typ --corner ss` gave
   0 bit errors at 709 ps on commit a5245c4 (schematic).

Bias, trim and non-overlap (dac, nol)
-------------------------------------

Release after the measured edges
   Cause: the first bias-good delay released the forcing at 6.1 ns, after the
   code-0 edges of the dac_nol bench.
   Fix: a delay of about 2 ns, still after the bias settles.

Kickback on the shared bias nodes
   Cause: each starved edge coupled through the starving device onto the
   iref and idac nodes, which sped that edge by about 13% and moved the next
   edge from the same bias by about 5 ps.
   Fix: 150 fF of cap_cmim on each bias node, with the unit current doubled
   to 2 uA so that the bias still settles in about 2 ns.

Width error of 13 ps at the reader outputs
   Cause: the slow reads land in the nol's own 8u/16u stage on one path and
   in the driver's 8u/16u stage on the other, so widths taken at the reader
   outputs compare unlike loads.
   Fix: widths are taken after the 8u/16u stage, with the next stage's gate
   load in place.

P forcing 300 ps after EN fell
   Cause: five small gates between EN and the P forcing devices.
   Fix: the P force comes from the buffered EN through one NAND with larger
   EN buffers, about 130 ps.

Block-bench measures read as figures
   Cause: every meas line prints "name = value", and sign-off reads each such
   line as a figure.
   Fix: intermediate measures go to /dev/null.

Isolated pulses shortened at ss and ss_cold
   Cause: with a starved stage of about 104 ps the starved ramps take about
   200 ps from rail to rail at ss_cold, close to the 278 ps bit, so isolated
   high pulses through nol lost 30 to 130 ps and the falling-edge
   non-overlap drifted by 32 ps at ss_cold (dac_nol bench).
   Fix: the starved stage halved to about 52 ps, with binary trim units three
   times the base unit so that code 15 still reaches 30 ps.

Trim search stopping in overlap
   Cause: the VDDPA current falls only 0.1 to 0.3% per ps of non-overlap, so
   with steps of 2 to 5 ps the first step under 1% came at code 3, about
   1 ps of non-overlap, and the trimmed efficiency lay 2.96 points below the
   sweep's best (cw bench at tt, first-cut blocks).
   Fix, in part: binary trim units three times the base unit. At tt the
   search now stops at code 2, 7.2 to 7.5 ps (cw bench, signoff sim at tt).
   Over the 8 mismatch samples of each corner the trimmed non-overlap still
   spans -4.3 to 19 ps, because the two SW edges part by up to 15 ps in a
   sample, and the efficiency keeps rising with non-overlap up to code 15,
   so the trimmed code lies 0.1 to 3.9 points below the sweep's best. Both
   rows stay open.

Mismatch parting the two SW edges
   Cause: measured before any resizing. The dac_nol deck was run by hand at
   tt over the same 8 seeds, each time with mismatch left on in one group
   of devices only (the others given mm_ok=0), and the spread of the
   non-overlap at code 8 was taken at the bench's reader outputs. The sigma of each
   edge and of their difference in one sample was:

   ===================================  ===============  =================
   group (first-cut nol and dac)        rise / fall, ps  rise - fall, ps
   ===================================  ===============  =================
   all                                  5.2 / 7.7        7.5
   nol bias diodes                      3.8 / 3.6        0.2
   starving devices                     2.3 / 2.9        2.5
   readers and their 8u/16u stages      2.3 / 2.6        3.9
   starved-stage switches, pull-ups     1.4 / 1.9        2.0
   dac mirrors                          0.9 / 0.8        0.1
   ===================================  ===============  =================

   The driver chains and core add about 2.7 ps on each edge (output bench,
   8 samples, see the output stage notes for their groups). The kit's model
   draws a 2 nm length error for every device instance whatever its width,
   which is 1.5% of current at 0.13 um, and the first-cut starving stage of
   about 64 ps (the fitted coefficient of 1/I) turned every percent of
   current error into 0.6 ps.
   Fix: see the next entry.

Attempt 1 at the nonoverlap and trim_efficiency rows
   Changed: every starved stage now steers its current. A 60u/0.26u
   starving device mirrors 12 times a 5u/0.26u diode (768 uA at iref), and
   while the stage input is low an NMOS of the switch's size carries that
   current from vdd, so the tail node sits where the switch will hold it
   and the large device dumps no charge into the starved node. The trim
   branch became a base of 18 units with binary steps of 15 (idac from 0.56
   to 7.6 times iref), and the series switch limits the current at high
   codes, so the curve is steep through the overlap and flat on top. In a
   nol-only deck with ideal bias currents the group sigmas at idac = 1.5
   iref became 1.8 / 1.4 ps for the diodes, 0.6 / 0.6 for the starving
   devices, 1.7 / 1.1 for the readers (2.5 on the difference) and at most
   0.5 for every other group.
   Result: the cw bench at tt over 8 samples, with the extracted core, gave
   trimmed non-overlap 1.4 to 15.5 ps (first cut: -0.1 to 16 ps) and a
   trim gap of 0.20 to 0.75 points (first cut: 1.6 to 3.0). Every sample
   stopped at code 2 or 3, one edge of one sample (sample 3) at 1.4 ps.

Attempt 2 at the nonoverlap row: later turn-on edges
   Changed: the plain pull-ups that turn a switch on (P stage 4, N stage 1)
   went from 2u to 1.7u. The search stops one code after the first code out
   of deep overlap, which the turn-on delay does not move, so the added
   delay lifts every trimmed value alike. 1u pull-ups added 45 ps, far too
   much, 1.7u adds about 8 ps (dac_nol at tt: code 8 went from 11.1 / 10.0
   to 19.3 / 19.1 ps).
   Result: the cw bench at tt over 8 samples gave 6.9 to 25.3 ps, one edge
   of one sample (sample 7) 0.3 ps over the limit, with code 2 in every
   sample and a trim gap of 0.60 to 0.99 points. That run still had the
   first-cut drvn, whose balance against the extracted core put the two
   edges of the nominal part at 14.6 and 20.1 ps.

Attempt 2, over every corner
   The same netlist (with the retapered drvn) at all four corners over 8
   samples gave 9.4 to 31.3 ps, 16 of 64 values over 25 ps, all at ss and
   ss_cold. The trim at 27 C picked code 2 or 3 in the ss process, because
   there the step from code 1 to code 2 lowers the VDDPA current by almost
   exactly 1% (0.98 to 1.19%), and from 27 C and 1.2 V to ss and ss_cold the
   nominal part drifted up by 2.9 to 4.6 ps against a 2 ps budget. The
   trim gap was 0.08 to 1.11 points, over 1 in the four ss samples that
   stopped at code 2.

Attempt 3 at the nonoverlap row: turn-on delay split for drift
   Changed: a gate delay grows at low supply while a starved delay
   (C V / I from the fixed IBIAS current) shrinks with the supply, so half
   of the turn-on delay now comes from the pull-ups (1.8u against 2u) and
   half from weaker starving devices on iref (54u against 60u on idac). In
   dac_nol at code 8, nominal, the drift from 27 C and 1.2 V to ss,
   ss_cold and ff went from -0.8 / 2.6, 2.0 / 4.4 and 1.8 / 0.3 ps to
   -2.1 / 1.0, 0.7 / 2.9 and 2.4 / 0.9 ps (rise / fall). A version with
   all of it from the starving devices drifted -4.0 / -1.6 ps at ss.
   Result: the cw bench at all four corners over 8 samples gave 7.5 to
   27.8 ps, 5 of 64 values over 25 ps (ss and ss_cold), and a trim gap of
   0.03 to 1.12 points, over 1 in the four ss-process samples that stop at
   code 2 (at ss and at ss_cold alike, since both share the trim at 27 C).
   This is the best of the three and stays in the design. Both rows stay
   open with these figures. What is left is the sample spread at the ss
   process (sigma 5.3 ps against 3.7 at tt) and the code-2-or-3 choice
   there, which alone moves a sample by about 3 ps.

Attempt 4 at the nonoverlap and trim_efficiency rows
   The sweep files of the last CI run showed where the ss process lost the
   trim. At 27 C and 1.2 V code 1 already sat 6 to 12 ps out of overlap in
   every ss sample, and out of overlap the VDDPA current still falls about
   0.12% for each ps of dead time there (0.03% at tt), because the coil
   slews SW in the dead time. The 8 ps step from code 1 to code 2 therefore
   lowered the current by 0.9 to 1.2%, right on the search's threshold, and
   code 2 lay 9 ps below code 15, which at 0.12 point per ps is the
   1.1-point gap. The search finds the flat top of the curve, not the edge
   of the overlap, so it cannot take out a sample's offset either.

   Changed, in three steps:

   - The trim DAC's bits went from the binary 15, 30, 60 and 120 units to
     15, 60, 76 and 152 above the base of 18, no longer binary (EN and bit switches widened
     alike). Code 2 now carries 78 units, which puts it on the flat top of
     the curve, so codes 2 and 3 lie within about 2 ps of each other and 4
     to 6 ps below code 15, and it no longer matters where the search stops.
     Alone (trim bench at 27 C and 1.2 V, nominal) it moved ss to code 3 at
     20.9 / 19.8 ps with a gap of 0.52 point, and tt to code 2 at 18.7 /
     17.1 ps.
   - The turn-on pull-ups were widened, which lowers every code alike and
     centres the trimmed part (first 1.95u against 1.8u, then per finger).
   - nol, drvp and drvn are written as the fingers that the layout will draw
     (the two entries after this one), so that each finger gets its own length draw
     and the fringe capacitance that the extraction will show.

   The DAC and pull-up steps alone, on the single-instance netlists (cw
   bench over 8 samples at every corner, design of commit 4347a15 with the
   DAC at 18/15/60/76/152 and pull-ups at 1.95u), gave a trim gap of 0 to
   0.66 point in every sample, so trim_efficiency was met, and non-overlaps
   of 3.54 to 24.45 ps, two values under 5 ps (sample 3 at ss and ss_cold).

   On the finger netlists with pull-ups of 2u and 1.97u (commit 18b2836)
   the cw bench over 8 samples at every corner met trim_efficiency in all
   64 values (0 to 0.53 point), but three non-overlaps at ss_cold lay over
   25 ps (25.18, 25.92 and 28.23 ps), with the nominal part at 14.2 to
   18.4 ps and the lowest sample at 9.28 ps. The pull-ups then went to 2.1u
   and 2.07u (commit 6d35885), which lowered every corner by 1.7 to 4.6 ps.
   The cw bench over 8 samples at every corner then gave:

   ========  ============  ==============  ==============  =============  ======
   corner    nominal (ps)  8 samples (ps)  sigma rise /    trim gap       code
                                           fall (ps)       (points)
   ========  ============  ==============  ==============  =============  ======
   tt        13.02, 12.18  8.29 to 20.20   3.80 / 2.19     0.16 to 0.44   2
   ss        10.19, 10.26  5.26 to 20.10   5.86 / 2.97     0.34 to 0.50   3
   ss_cold   12.89, 12.30  7.56 to 24.02   5.93 / 3.84     0.34 to 0.50   3
   ff        16.69, 14.94  12.82 to 23.11  3.12 / 2.26     0 to 0.16      2, 3
   ========  ============  ==============  ==============  =============  ======

   Both rows are met in every sample at every corner. The sigmas are
   sample sigmas over the 8 samples, each known only to within about 0.7 to
   1.8 times its value. The two SW edges of one sample part far more than
   they move together: rise less fall has a sigma of 4.6 ps at tt, 7.4 ps
   at ss and 7.9 ps at ss_cold, against 2.1 to 3.1 ps for the mean of the
   two edges.

   Contributors on the netlists of commit 18b2836 (tt, 8 samples, mismatch
   on in one group at a time, the others with mm_ok=0; the pull-ups of
   6d35885 differ by 5% in width). The chains were measured on the output
   bench (P-against-N skew), nol and dac on the dac_nol bench at code 8:

   ====================================  =========  ======================
   group                                 instances  sigma (ps)
   ====================================  =========  ======================
   drvp, drvn readers                    8          0.57 / 1.65
   drvp, drvn stage 2                    12         1.41 / 0.80
   drvp, drvn stage 3                    15         0.98 / 1.13
   drvp, drvn stage 4                    29         0.50 / 0.34
   final drivers (merged core)           4          0.26 / 0.49
   switches (merged core)                2          0.13 / 0.10
   all of the output stage               70         2.76 / 1.52
   nol bias diodes                       2          0.95 / 0.63, 0.31
   nol starving devices                  4          0.27 / 0.24, 0.31
   nol series switches                   12         0.71 / 0.74, 1.30
   nol turn-on and turn-off pull-ups     8          1.43 / 1.40, 1.57
   nol steering devices and inverters    28         0.14 / 0.27, 0.25
   nol readers and load stages           20         1.72 / 1.82, 2.97
   dac mirrors                           9          0.74 / 0.53, 0.22
   all of nol and dac                    146        3.99 / 2.78, 4.72
   ====================================  =========  ======================

   For the output stage the figures are the skew on the rising and falling
   SW edge; for nol and dac the rise and fall non-overlap and, after the
   comma, their difference. The root sum of the groups comes to 1.90 / 2.24
   ps for the output stage and 2.60 / 2.54 ps (3.64 on the difference) for
   nol and dac, under the all rows, which is within the scatter of 8
   samples. The core's devices are merged, so each gets one draw where the
   layout has 8 to 104 fingers, which overstates their small share.

   Reach. The search stops on the flat top of the trim curve whatever a
   sample's offset, so the trimmed spread is the untrimmed spread, and the
   window must hold the corner drift plus the sample spread. The nominal
   part now lies at 10.2 to 16.7 ps over the corners, which leaves about
   +-5 ps for the samples around the window's middle, or a sigma of about
   1.7 ps per edge for three sigma. The rising edge has 5.9 ps at ss and
   ss_cold. The kit's figures put that spread in small devices of the
   readers, the second stages, the pull-ups and the series switches, whose
   threshold and length draws at 1 to 4 um and 0.13 um give 1 to 3% of
   current each, and a spread grows with the delay it acts on, which is
   longest at the ss process. Cutting it threefold takes about nine times
   their area, and the attempts in the output stage notes show that a
   longer or wider stage costs more delay than it saves. The 8 samples here
   all lie in the window, with 0.26 ps to spare at ss (5.26 ps) and 0.98 ps
   at ss_cold (24.02 ps), but from these sigmas a part out of every few
   would miss, so the row is met on its samples and not in yield.

nol written as drawn fingers
   Cause: one instance with ng fingers gets one 2 nm length draw, and the
   kit gives it the outer fringe capacitance of one finger (see Merged
   fingers without their fringe capacitance).
   Fix: every nol device is one kit instance a finger with the diffusions
   that Magic extracts (a shared diffusion gives each finger w x 0.19 um and
   w + 0.38 um, an end diffusion w x 0.34 um and 2 (w + 0.34 um)). The
   diodes and starving devices use 5 um fingers, since 1 um diode fingers
   against 9 um mirror fingers moved the mirror ratio by about 15%, so the
   iref starving devices are 55u (11 fingers). The fringe slowed every
   starved stage by about 9% (dac_nol at tt, starved delay 40.0 to 43.7 ps)
   and put code 0 about 10 ps deeper into overlap. In one-group mismatch
   runs (dac_nol, tt, 8 samples, code 8) a 2 nm longer reference diode moved
   the non-overlap by 0.1 ps and the starving devices gave 0.31 / 0.32 ps,
   so threshold, not length, sets both. The starving devices were then
   written back as one instance each, with the fringe of their other
   fingers added as fixed capacitors from gate to drain and source, which
   left the trim curve within 0.03 ps at tt and ss and saved 42 of the 166
   instances. The reader load stages take drvp's second stage (2 x 4u and
   4 x 4u). The pull-ups that turn a switch on, two PMOS fingers of about
   1 um, are now the largest nol contributor (1.5 / 1.5 ps). The DAC
   mirrors stay one instance a branch: their threshold draw per unit is about twice a
   branch's length draw, no split changes it, and a unit a finger would add
   about 290 instances to every run.

Driver chains written as drawn fingers
   Cause: as for nol. The chains' skew spread came mostly from the PMOS
   length draw (about 2.5% of current for 2 nm at 0.13 um).
   Fix: both chains are one kit instance a finger, 64 in all, with fingers
   up to 20 um in the last stages to hold the count down. One finger for
   each ng finger of the old netlist (171 instances) gave a skew sigma of
   2.00 / 3.21 ps and made one cw run take 327 s against 158 s, so it was
   not kept. The per-finger fringe added about 38 ps of chain delay and 7.5%
   of VDD power at tt. drvn's stage-2 pull-up went to 13.8u and its stage-3
   pull-down to 16.4u, which puts the P-against-N skews within 1.2 ps at
   every corner with the extracted core (output bench). Over the 8 tt
   samples the skew sigma went from 2.57 / 2.59 ps to 2.76 / 1.52 ps
   (rise / fall). Stage 3's falling-edge share fell from 3.05 to 1.13 ps,
   while the reader and stage 2 barely moved, and sample 8 alone sets the
   rising figure (1.25 ps without it), so the rest of the rising spread is
   not the length draw.

IBIAS node capacitance over its budget
   Cause: the larger trim DAC (321 units of trim branch against 243) adds
   gate area on IBIAS. An AC run of the dac alone at tt (1 GHz, code 2,
   outputs held at 0.6 V) gave 349 fF against 277 fF for the DAC of commit
   e0e16b0, both over the 0.15 pF budget, which the earlier figure of about
   120 fF did not show.
   Fix: none. IBIAS stays biased while EN is low, so the node never slews
   from zero, and enable_time is met at every corner (2.2 to 3.9 ns in the
   CI run of commit 6d35885).

Bias lines rippling under the steered stages
   Cause: every starved edge ends with its tail node falling to ground, and
   the 60u starving device couples that into its bias line. With 150 fF of
   decoupling the iref line rippled by 47 mV over a 1100 period, so the
   rising and falling SW edges saw different currents and their slopes
   against the code differed by half (46 against 30 ps in a nol-only deck).
   Fix: 0.6 pF on each line, 23 mV of ripple. 1.4 pF (12 mV) took over
   8 ns to settle after EN rose, because 64 uA slews the line and the
   starving gates.

nol supply above its 2 mW budget
   Cause: a steered stage draws its starving current from vdd for as long
   as its input is low, not only during its edge. The dac_nol bench at tt
   printed 2.29 mW for nol and 0.54 mW for dac on the netlist of attempt 2
   (0.34 and 0.29 mW on the first cut).
   Fix: none needed for the specification, since total supply power at tt
   stays at 17.7 mW against 22 mW (cw bench). The budget line is left as
   missed.

dac_nol bench reading code 0 before the bias had settled
   Cause: with the larger bias lines the code-0 word, 4.7 ns after EN rose,
   saw idac still slewing at 36 uA and printed -146 ps.
   Fix: EN rises at 0.5 ns and the first measured word starts at 10.25 ns.
   The bias-good delay that releases the forcing grew from about 2 to about
   4 ns (24 kohm rppd). At codes 0 and 1 idac carries less than iref and
   settles last, about 9 ns after EN, so those codes overlap more than
   their final value until then. From code 2 up idac settles first and the
   start-up only adds non-overlap.

Release latch never opening with a CW stream running
   Cause: EN rising into a running 1100 stream left SW still at tt, ss and
   ss_cold (start bench, EN case, on the drawn blocks). The latch was
   transparent only while open = NOR(data, dd) was high, the gap that a
   two-bit zero run leaves. The extraction puts 17.7 fF on open and 20.2 fF
   on pass, so at ss open rose through its 2u PMOS stack to 0.85 V for
   200 ps, shut behind its inverter fell only to 0.45 V, and the 1 um write
   stack lifted pass to 0.12 V (0.70 V at tt) before the keeper took it
   back. Every window started again from 0. The benches of the time held
   EN high from the operating point or drove PRBS7, whose longer zero runs
   release the latch.
   Attempt A: the NOR stack and write stacks at 4u, shut's inverter at
   2u / 4u. Every corner started, ss_cold only 14.5 ns after EN, since open
   still peaked at 0.98 V over 240 ps and shut came two stages after dd.
   Attempt B: shut = NAND(dw1, dw3), which opens as dd falls, with open
   after an inverter. The release window grew to 390 ps at ss_cold, but
   open now fell 6 ps before dd reached the gate, too late to keep the
   stop half from cutting a 1, and a NOR(data, shut) for open peaked at
   0.59 V.
   Fix: a clock for each half. shut = NAND(dw1, dw3) gates the release and
   open = NOR(data, dd), with a 4u / 2 x 2u stack, gates the stop. At ss the
   release window is 438 ps and closes 97 ps before dd reaches the gate
   (40 ps at ff), and open closes 192 ps before it (79 ps at ff). The
   clock's inputs added 35 ps to the latency at ss, so the first three
   delay stages were widened (2u / 4u, 2u / 4u, 3u / 2 x 3u), which gives
   1351 ps against 1356 ps before. nol's turn-on skew row moved from 4.83
   to 7.39 ps at ss_cold and from 6.67 to 7.38 ps at ff; a 1.5u / 3u or a
   1u / 2u first stage moved it to 8.4 or 11.0 ps at ff, so 2u / 4u stayed.
   The layout took a slot for the data-side NOR devices and a track for the
   series node, drew the 4u series PMOS devices with their own sources as
   two fingers, since 4u fingers put their source bus 0.2 um from the VDD
   rail (M2.b), and lengthened the VDD rails by 0.1 um, whose Via1 array
   had lost its end enclosure at the new length (V1.c). start_en is met at
   every corner, SW switching 7.06, 9.78, 10.86 and 5.68 ns after EN at tt,
   ss, ss_cold and ff (signoff sim of the commit that made the change).

Supply ramp leaving the bias 20 ns to recover
   Cause: the start bench's supply case missed at ss_cold, before and after
   the latch change alike. A 1 ns ramp lifts IBIAS to 0.93 V through the
   gate capacitance of the dac's mirrors, so the diode is off and only the
   10 uA bench current pulls the node down, to 0.44 V by 20 ns. The
   receiver's output stays near mid-supply until about 14 ns and nol's bias
   lines follow later, and SW first switched 22.1 ns after EN. The same
   ramp turned the P switch on for about 100 ps while the N switch was on,
   73, 40 and 113 mA through both at tt, ss and ff: nol's static forcing of
   sp and sn ended with EN, and with no current in the starved pull-downs
   sp floated up with the supply to 0.48 V at ff, where drvp's reader
   switched.
   Attempt A (dac on its schematic, the rest extracted): a detector of four
   unit fingers against a 0.3u / 16u NMOS, an inverter, and a 0.3u / 1u
   NMOS pulling IBIAS down while the detector reads the mirrors off; sp and
   sn held by rc1b, the inverted bias-good delay, instead of forced. Every
   corner met both rows (SW from 5.9 to 14.5 ns after EN, at most 2.1 mA
   through both switches), but the long NMOS's gate charge lifted sdet with
   the supply, and the pull-down started only about 5 ns after the ramp (7
   ns at ss).
   Fix: eight detector fingers against a 0.3u / 8u NMOS (quarter the gate
   charge, twice the current) and a 0.3u / 0.5u pull-down, which at ss_cold
   brings IBIAS from 0.79 V at 3.5 ns to 0.376 V at 8 ns, 36 mV under its
   final 0.412 V, and within 21 mV of it by 10 ns. Drawn as the generic rows of the dac put it, at the
   left of the bands, sdet carried 64 to 95 fF of track, 34 fF of it beside
   kick; the start-up rows now end at the array's right edge, beside the
   spines, and sdet carries 16 fF. With the extraction, SW first switches
   8.36, 13.32, 12.01 and 5.74 ns after the ramp at tt, ss, ss_cold and ff,
   every bit from 20 ns on is right, and at most 2.2 mA passes through both
   switches (signoff sim of the start bench on the commit that made the
   change). On EN rising into the stream SW now starts about one 1100
   period later at tt, ss and ss_cold (8.17, 10.87 and 11.97 ns against
   7.06, 9.78 and 10.86), the release falling in a later zero run. This
   was not traced. The forcing devices' gates and wiring on rc1b, about
   10 fF on a node driven from the slow RC, would delay endl by a few
   hundred ps by arithmetic, which is enough to miss a zero run.
   With less than about 6 uA drawn at IBIAS (ff, -40 C, by arithmetic:
   the detector carries 1.6 times the pin current against 9.4 uA of load)
   the aid has no off state and biases the mirrors in bursts, as it does
   with no current at all (start bench with the IBIAS source removed, tt,
   ss and ff).

No operating point for one mismatch sample at ss_cold
   Cause: in the CI run of commit bec8e8c the cw bench stopped at ss_cold,
   sample 1: gmin and source stepping both failed, with NaN on every node
   ("trouble with node ibias"). Holding the start-up aid's pull-down off
   did not help, so the aid was not the cause. Against a run with 1 Tohm
   from every node to ground, only nol's enable-logic stack nodes sm, qn
   and ln moved by more than 0.1 mV between 1e12 and 1e10 ohm: they float
   between two off devices, and at -40 C leakage alone defines them.
   Attempt A: rshunt=1e12 in the whole-macro configuration's ngspice
   options. Every run converged, but the CI run of commit 4adbe80 took
   206.6 CPU-minutes against 194.6 before, over the 200 of the budget.
   Fix: a nodeset on those three nodes (benches/nodeset.inc, included by
   every whole-macro deck). It moves no solution, and the cw bench at
   ss_cold over its 8 samples converged everywhere with the figures of the
   rshunt run.

Binary trim weights
   Cause: the trim branch's bits are 15, 60, 76 and 152 units over a base of
   18 (Attempt 4 above), weights of 1 : 3.98 : 5.03 : 9.93 on the extracted
   dac at tt, where the specification asks for a binary-weighted DAC. The
   dac bench's bit_weights row reads them 19.5 to 99.3% off 2, 4 and 8. With
   equal steps the supply-current search stops at the first step that moves
   the VDDPA current by less than 1%, and the current flattens from about 60
   units up, so the search lands where one step of the unit first gets there.
   The old bits take one large step from 33 to 78 units and stop at 93.
   Screen: the trim bench at 27 C and 1.2 V with the dac on its schematic
   and the drawn blocks extracted, nominal parts. The design kept stops at
   code 3 (93 units) with 11.15 / 11.65 ps at tt. Bits of 19 units over 18,
   25 over 18 and 21 over 6 stop at 75, 68 and 69 units, 1.5 to 3 ps lower
   at every process.
   Attempt 1, bits of 20 units over a base of 10 (code 8 stays at 170
   units): stops at code 3, 70 units, 8.60 / 9.30 ps at tt. cw at ss over 8
   samples on the same netlists (the dac's instances keep their order, so
   the samples are the same parts): 5 of 16 values outside 5 to 25 ps
   against 4, worst -3.96 against -1.28 ps, trim gap up to 0.94 against
   0.67 point. Left out.
   Attempt 2, bits of 30 units over 18 (code 8 at 258, code 15 at 468
   units): stops at code 2, 78 units, 9.54 / 10.15 ps at tt. Over 8 samples
   at ss and ss_cold 9 of 32 values outside against 8, and the trim gap up
   to 0.96 against 0.67 point. Left out.
   Attempt 3, bits of 30 units over 3: stops at code 3, 93 units, within
   0.2 ps of the design kept at every process, but at code 0 idac is 6 uA and
   the pulse bench finds no isolated low pulse at SW at any corner. Left
   out.
   Fix: none. The bits stay as they are, and bit_weights stays open on
   signoff/pending. A binary DAC that lands as high would need a larger
   unit with a larger reference, which moves nol's turn-on delays.

Benches
-------

Enable bench stalling at ss
   Cause: with a 1 ps step limit ngspice stopped at 9.94 ns, at an input
   edge, with "timestep too small" on the VSSPA source branch. Looser
   tolerances, gmin and a lower integration order did not help.
   Fix: a 0.5 ps step limit in the enable bench.

Switch-node capacitance counted as shoot-through at ff
   Cause: with the extracted core the enable bench printed shoot_ma of
   37.7 mA at ff (17.2 mA on the schematic core), above the project's
   30 mA row. With SW and the driver outputs saved at ff, the peak comes in
   steady switching at 18.395 ns, while SW falls from 1.69 V (the coil
   lifts it above VDDPA in the dead time) to 0.03 V in about 15 ps and the
   N switch carries 74 mA. The P switch's input (pdrive) sits at 0 V then,
   so the P switch is off, and the 37.8 mA drawn from VDDPA is the charge
   of the SW-to-VDDPA capacitance (the P drain junction plus about 176 fF
   of extracted wiring between the SW and VDDPA strips), about 0.34 pF at
   110 V/ns. The figure, the smaller of the VDDPA and VSSPA currents,
   cannot tell that from current through both channels.
   Fix: the figure counts the smaller of the two supply currents only while
   both switch gates are more than 0.2 V past their off level, which lies
   under the lowest switch thresholds that the model bench extracts (0.26 V
   for P and 0.33 V for N, at ff). On commit 999c51d it read 0 mA at every
   corner at code 8 (20.4, 12.2, 13.2 and 31.9 mA before, with the fringe of
   the merged core), and a copy of the enable bench at code 0, where the
   gates overlap, read 79.4 mA at tt and 126.2 mA at ff. In the CI run of
   commit 6d35885 it read 0.24 mA at ss and 0 mA at the other corners, so
   the bench declares the figure as printed. tcltest cases
   check a forced overlap (counted) and SW charged with either switch off
   (not counted).

Switch node beyond the rails at ff
   Cause: the sg13_lv cards bound every terminal pair at 1.6 V, which leaves
   0.28 V above VDDPA and below VSSPA at 1.32 V. In the dead time both
   switches are off, and the switch that turns off couples its gate swing
   into SW through its gate-drain capacitance while the coil current keeps
   flowing, so SW moves 0.3 to 0.4 V past the rail before the other switch
   conducts. On the enable bench at ff (commit 3a9c8be) SW climbed to
   1.729 V at 12.83 ns with about 4 mA flowing back into VDDPA, and dipped
   to -0.26 to -0.40 V on rising edges. When EN falls, the P switch is
   forced off at once and the N switch about 250 ps later, and the coil
   pulled SW to -0.445 V until the N drain junction clamped it (1.765 V
   across the P switch). Every worst pair is the drain-source (and, with
   the bulk on the source, drain-bulk) of a switch. The final drivers stay
   under 1.39 V.
   Attempts, each on a copy of the enable bench at ff, one run each:

   ========================================= ========== ==========
   change                                    xsn (V)    xsp (V)
   ========================================= ========== ==========
   none                                      1.729      1.765
   resonator capacitor 10% larger            1.724      1.742
   N forced on as soon as good falls         1.729      1.755
   code 2 in place of code 8 (6 ps less      1.671      1.766
   dead time)
   N-on final driver pull-up 300u (190u)     1.731      1.765
   P-on final driver pull-down 300u (190u)   1.704      1.766
   ========================================= ========== ==========

   A Schottky clamp from the kit was ruled out from its model card alone:
   about 1000 units would still clamp near 0.36 V at -40 C and would add
   about 0.8 pF at SW. Less dead time is the only lever that moved the
   steady figure, about 10 mV a ps, and reaching 1.6 V that way needs a
   dead time near 0 ps at ff, which the non-overlap row (at least 5 ps)
   forbids. Earlier forcing of N on EN fall removes the EN-fall event
   without shoot-through at ff, but it gives up the 100 ps between P off
   and N on that the enable sequencing keeps, for 10 mV, so it was not
   kept. Fix: none. In the CI run of commit 6d35885 the worst figures at ff
   were 1.596 V on the cw bench (met), 1.605 V on typ and model, 1.631 V on
   pulse (code 15) and 1.762 V on enable (1.702 V in steady switching), all
   drain-source of a switch, and every figure at tt, ss and ss_cold was
   1.596 V or less. The four missed rows stay open at ff with this cause.

Switch node beyond the rails at ff: the term found, attempts 6 to 8
   Cause, measured on copies of the pulse and enable benches at ff with 0 V
   ammeters at the switch drains and the coil current saved (a copy on
   the plain extracted core reproduced the bench to the mV). A ramp on the
   core alone with both switches off gives 0.60 to 0.67 pF at SW. Each
   turn-off alone, into a floating SW with no coil, moves SW by 0.18 pC
   (P, to 1.591 V) and 0.08 pC (N, to -0.137 V). On the pulse bench's
   worst edge (code 15, falling SW at 16.156 ns after a 6.7 ns high run)
   SW climbs from 1.32 to 1.637 V, 0.216 pC, while the coil carries 0 to
   0.38 mA (about 1 mV of it) and 0.59 pC flows back into VDDPA through the
   P channel as its gate rises: the gate charge alone, P's turn-off and
   0.036 pC of the N gate rising before N conducts. On PRBS7 (enable
   bench, code 8) the worst edges also carry an opposing coil current of
   4.4 to 4.7 mA, which adds 0.10 to 0.15 pC in the dead time, and SW
   sits at a drain junction's clamp (-0.444 V). Attempts, each on a copy
   at ff (stress on typ, pulse and cw in V; output power and efficiency at
   ff and ss from the cw bench):

   =======================================  ===================  ==============  ==============
   change                                   typ / pulse / cw     pout ff / ss    eff. ff / ss
   =======================================  ===================  ==============  ==============
   none (drawn path of Attempt 5)           1.604/1.637/1.608    7.22 / 5.08     72.4 / 73.2
   6a: cap_cmim 14.1u (about 0.3 pF) at SW  1.546/1.574/1.550    7.22 / 5.08     68.1 / 68.4
   6b: cap_cmim 20u (about 0.6 pF) at SW    1.507/1.533/1.511    7.21 / 5.07     64.4 / 64.2
   7: P and N turn-off drivers 200u, 25u    1.587/1.612/1.576    7.21 / 5.08     72.6 / 70.6
   8: P switch 400u (520u)                  1.591/1.630/1.600    7.16 / 4.95     73.1 / 73.1
   =======================================  ===================  ==============  ==============

   6b left the enable bench at 1.608 V in steady switching and 1.714 V
   after EN fell (old EN order), and costs about 1.4 points of efficiency
   a 0.1 pF, so the tt stretch row (70%) would be lost. 7 gains 25 to 49
   mV, mostly from less dead time, and pushes the ss rising edge into
   overlap (-31.5 ps). 8 gains 7 mV, because C_SW shrinks with P's charge.
   Fix: none kept. The capacitance is the only lever that moves every
   steady figure, and none reaches the PRBS7 figure. What is left is given
   as a rating (make rating, the datasheet).

EN edges leaving both switches off
   Cause: when EN fell, P was forced off at once and N about 250 ps later,
   so the coil took SW to -0.445 V (1.764 V across P at ff).
   Fix: EN now reaches the data at nol's input through a release latch
   that is transparent only while the data is low, with a backstop 1 ns
   after EN that ends a long 1 as a normal edge; the static forcing and
   the dac's outputs (bias_on, nol's new output) go off only after the
   backstop, and come on at once when EN rises, with the data held at 0
   until the bias-good delay. The data gate and its driver add about
   320 ps at tt and 510 ps at ss_cold to both paths alike, which puts the
   latency at ss at 1.36 ns within the 1.5 ns window (typ bench). The
   EN-phase sweep (make en-phase) and the enable bench at its worst phase
   show the longest both-off time over the EN edges at the normal dead time
   (2.8 ps against 2.7 ps at ff). The gate's pull-up width sets its rise
   against its fall and so the P-against-N turn-on skew; 3.4u in place of
   3.9u moved it by -7 ps at tt and -11 ps at ss, and 3.9u was kept.

Data gate routed across the paths
   Cause: the first layout ran the gated d on a Metal4 track of the N half
   over the path devices, which put 1.1 fF from d onto cn and moved the
   falling edge's non-overlap by +0.33 ps at tt (nol bench).
   Fix: d runs on Metal5 just above the VSS rail. The shift is -0.07 ps.

Slow data gate
   Cause: the first gate drove the 8u / 16u d driver straight from its
   NAND3, which added 254 ps and moved its rise against its fall by 20 ps
   a PMOS finger.
   Fix: a small NAND3, then a 2u / 4u and a 4u / 8u stage before the
   driver. The gate adds 322 ps at tt with 0.07 ps between its rising and
   falling delays on sharp edges. d2c's rising edge is slower than its
   falling one (54 against 41 ps, 20 to 80%, at ff), so an isolated 1 loses
   about 8 ps through the gate at ff. A stronger first pull-down evened
   that out in the macro (1.2u: -5 to +8 ps over the corners) but parted
   the block bench's turn-on delays by 7 ps at tt, so the gate stays
   balanced for sharp edges and every pulse width stays within its row.

Pulse bench ending before the low pulse
   Cause: the data gate delays SW by up to 0.5 ns, and the isolated low bit
   at SW ended after the bench's 17.2 ns at ss and ss_cold.
   Fix: the pulse bench runs to 17.8 ns.

Trim steps outlast the search's settling time
   Cause: measured on the dac_nol bench at ss_cold and on scratch decks of
   the dac and nol with each code held 4 or 8 data words. Turning a bit
   mirror on or off kicks IBIAS by 2 to 25 mV, which recovers with C/gm of
   the IBIAS node (420 fF / 96.8 uS, 4.3 ns at ss_cold, about 4.7 ns at tt
   and at the ss trim point), and idac starts to move only about 0.85 ns
   after the TRIM pin edge, because the 0.5u / 1u pin inverters drive the
   5u to 50u switch gates. One-code steps leave idac up to 18% off and the
   ratio up to 20% off in the window that the cw bench measures (2.2 to
   4.4 ns after the step); with IBIAS held by an ideal source, iref
   settles in 3.4 to 5.0 ns. The data input held still changes this by
   under 0.5%. The cw sweep reads each code's non-overlap about 1.2 ps
   under its steady value, and the points after the 7 to 8 and 11 to 12
   steps read high in efficiency. The dac_nol bench's code-8 word is also
   taken 0.8 to 2.4 ns after its code step, before idac has moved.
   Fix: none yet. The levers are steered bit currents, larger TRIM pin
   buffers and more settling time per code in the sweep.

Enable peak current set by normal switching
   Cause: charging the 0.58 pF switch node through the PMOS switch draws 44
   to 49 mA from VDDPA at tt on every rising SW edge, so the VDDPA peak over
   the EN edges cannot tell shoot-through from normal switching.
   Fix: none for the figure, which stays listed. The enable bench also
   prints shoot_ma, the current through both switches at once, which shows
   shoot-through alone.

cw bench over the CPU budget
   Cause: the CI run of commit ac31992 on a clean clone took 218.7
   CPU-minutes against the 200 of the budget, 151 of them in the 36 cw
   runs. ngspice caps its time step at the print step when no largest step
   is given, so every cw run took at least one step a picosecond over its
   82 ns (252 s at tt).
   Fix: the cw bench gives a largest step of 2 ps (133 s at tt). In the
   nominal parts at tt and ff, against a 0.5 ps step, the non-overlap reads
   up to 0.09 ps low, the device stress up to 5 mV low, the drain
   efficiency within 0.03 points and the output power within 0.001 dB. The
   1 ps step read within 0.01 ps and 2 mV. A sweep of 1 settling and 1
   measured period a code was also tried and refused: at tt it stopped the
   search at code 3 instead of 2, since the bias had not settled.
   The start bench added 8 whole-macro transients, so it takes the same 2 ps
   largest step (about 1.05 CPU-minutes a run at tt and ff, with bit errors,
   shoot-through and stress within 0.2 mA and 3 mV of the 1 ps step), and
   the model bench now reads its gate edges from the whole macro instead of
   a second gate path (137 s against 227 s at tt, every printed figure the
   same).
   On the start-up aid's commits the same CI took 206.6 and 213.8
   CPU-minutes (4adbe80, f56e8b8) against 194.6, though typ at tt took 137
   and 136 s on the commits before and after the change, run side by side,
   so the machine ran slower than on the day of the 194.6 and left no
   margin. The trim search's sweep now takes a 4 ps largest step (the
   corner run keeps 2 ps): at tt over the 8 samples the supply current per
   code moved by 0.27% and the efficiency by 0.14 point at most, every
   chosen code and every figure of the corner run stayed the same, and a
   run took 167 s against 247 s.

Edge time of 588 ps at ff in the output bench
   Cause: the SW rise lifts the idle N gate to 0.134 V, just over its 10%
   level, and the measurement fired on that bump.
   Fix: each edge is timed from 60 ps before its own 50% crossing.

Negative delays in the output bench
   Cause: edge searches started 7.5 ps after an input edge, so they caught the
   next edge a period later.
   Fix: the searches start 80 ps earlier, where no node is switching.

typ bench sampling past the end of the run
   Cause: the last bits were sampled at their input time plus the latency,
   which lay after the 30.3 ns stop.
   Fix: the run stops at 31 ns, leaving room for a 600 ps latency.

Model bench reading a drain efficiency of 12%
   Cause: the core instances that measure on-resistance draw 10 mA each
   from SW, and they shared the VDDPA source with the whole macro, so the
   macro's efficiency was divided by the loads' current too.
   Fix: the block instances get their own VDDPA source.

Model CW window past the last model sample
   Cause: the model writes each interval's average at the middle of the
   interval, so a DFT window that ends with the stream ends half an
   interval after the last sample, and the measurement stopped the bench.
   Fix: the CW run is read by its coherent bin over the last 32 periods.

Model carrier 0.04 dB low at eight samples a bit
   Cause: averaging over each interval and interpolating linearly between
   the averages filters the 900 MHz term (the runner's tests show 0.042 dB
   at T/8).
   Fix: the CW run, which is short, is sampled at T/32 and read by its
   bin, where the averaging costs 0.001 dB. The bitstream runs stay at T/8,
   since their figures compare model runs sampled alike.

Layout (core)
-------------

Generator called through gencell in a batch run
   Cause: with magic -dnull there is no window, so ``magic::gencell`` stops
   at "Box tool must be present" and ``findlabel`` cannot place the box.
   Fix: ``magic::gencell_makecell`` makes each row's cell, ``getcell`` places
   it by its centre, and the straps are placed from the row's measured
   geometry rather than from the generator's labels.

VSS and VSSPA shorted through the substrate
   Cause: the N switch's guard ring (VSSPA) and the driver NMOS rings (VSS)
   both tap the one p-substrate, so extraction gave a single net and LVS
   reported the two ports as shorted.
   Fix: Magic's isolated-substrate layer (digisub) over the N switch and its
   ring, which extraction treats as a separate substrate region. Magic
   writes it as GDS 16/0, the layer that the KLayout deck reads as DigiBnd,
   and no rule fired on it. It only separates the nets in extraction: on
   silicon VSSPA and VSS stay linked through the substrate resistance.

Small Metal2 pads over the gate contacts (M2.d)
   Cause: the generator's gate vias come with Metal2 pads of about
   0.06 um2, under the 0.144 um2 minimum.
   Fix: the generator draws no vias (viagate, viasrc and viadrn 0). The
   script draws the gate vias under a Metal2 gate bar that runs the length
   of the row.

Gate contacts on one side only (pSD.j)
   Cause: with ``botc 0`` (gate contacts on the gate bar side only) the
   KLayout deck found the guard ring's pSD closer than 0.30 um to the NMOS
   gate.
   Fix: both rows of gate contacts are drawn. The far row is strapped on
   Metal1 only, so the source strips can pass over it on Metal2.

Guard ring Metal1 widened along its length (M1.e)
   Cause: the ring's Metal1 was widened to 0.49 um to take Via1 to the
   source bus. A line that wide needs 0.22 um to the strapped gate contacts
   over a parallel run above 1 um, and it had 0.21 um on every row.
   Fix: the ring is widened in 0.4 um tabs under each source strip only.

No label for nin
   Cause: both input labels sat at the left edge of the wider P driver, which
   is beyond the end of the N driver's input bar.
   Fix: each input label is placed from its own driver's first strip.

cw bench timed out on the extracted core
   Cause: Magic extracts one device a finger, 287 in the core against 6 in
   the schematic. The output bench took 441 s instead of 14 s, and cw at tt
   did not finish within its 15 minutes.
   Fix: scripts/merge_fingers.tcl merges the fingers of each device into one
   instance with ng set and the junction areas summed, and keeps every
   capacitor. The benches simulate that netlist (``extracted`` in both
   configurations), the way the schematic describes the devices. cw at tt
   then took 5.3 minutes. Note that the kit's PSP model gives 104 separate
   one-finger devices about 26% more off-state drain and gate charge than
   one 104-finger device of the same areas, so on the per-finger netlist the
   output bench showed 72.9% drain efficiency against 74.5% merged.

Merged fingers without their fringe capacitance
   Cause: the merge above moved the figures. The kit's lv model cards set
   the outer fringe capacitance to cfrw / ng, and the PSP model scales it
   back by the number of fingers, so a device carries the fringe of one
   finger whatever its ng: 1 fF per 5 um finger on each side of an NMOS and
   0.5 fF for a PMOS. Magic's 104 one-finger P switches therefore carry 104
   of them and the merged 104-finger device one. Operating points of the P
   switch alone at tt gave a gate-drain overlap capacitance (cgdol) of
   164.5 fF per finger summed against 112.9 fF merged, and every other
   capacitance, the junctions and the on-current agreed. That is the 26%
   more gate and off-state drain charge noted above.
   Fix: the merge adds the missing fringe of N - 1 fingers to each merged
   device as a fixed capacitor from gate to drain and one from gate to
   source. With them the P switch's gate charge from 1.2 V to 0 V came to
   539.8 fC against 540.2 fC for the fingers (416.2 fC before), and its
   off-state drain charge to 298.7 fC against 298.9 fC (236.9 fC before).
   The cw bench at tt on commit 4347a15 (layout/merge_check.toml, the
   design of the CI run of 664c271) gave these figures:

   ==================================  =========  =========  ===============
   netlist of the extracted core       pout       drain eff  non-overlap
   ==================================  =========  =========  ===============
   merged without the fringe, 664c271  6.34 dBm   74.8%      14.9, 15.6 ps
   merged with the fringe              6.347 dBm  73.10%     15.53, 13.92 ps
   one device a finger                 6.347 dBm  73.10%     15.55, 13.90 ps
   ==================================  =========  =========  ===============

   The per-finger run took 8 minutes against 3 merged, so the benches keep
   the merged netlist. The fringe adds 0.17 pF to the switched capacitance
   (0.92 pF at tt on the output bench, against the 0.7 pF budget) and slows
   the switch gate edges at ss to 46 ps for both P edges, 46 ps for the
   N rise and 64 ps for the N fall, against the 45 ps budget. The pulse
   bench still gives 257 to 281 ps at every corner on this core.

On-resistance of 143 ohm at ss_cold
   Cause: with ``extracted`` set, ``signoff extract`` writes the project's
   netlist to build/extracted/core.spice, so the merge read its own output
   and set ng to 1 on a 520 um device.
   Fix: Magic's extraction comes from layout/extract.toml, a configuration
   without ``extracted``, and is kept as core.fingers.spice. The merge also
   reads ng where a device already has it.

Layout (timing path)
--------------------

Non-overlap raised by the drawn nol
   Cause: on the extraction the starved nodes carry more wire than their
   estimates. ap and an hold 14.7 fF of wiring against the 2 fF that the
   schematic gave them, and sp and sn about 9 fF inside nol on top of the
   2 fF top-level estimate, so every starved ramp is longer and the whole
   trim curve rises with it (the non-overlap goes as the starved nodes'
   capacitance). The drawn chains are also about 25 ps faster than their
   schematics, because the extracted devices take the kit's pre_layout=0,
   which drops the kit's own estimate of the gate overlap capacitance, and
   they moved the rising edge against the falling one. The cw bench at the
   four corners over 8 samples on the drawn path (dac, nol, drvp, drvn and
   core extracted, commit eaab39d) against the schematic path (CI run of
   commit 8b34787):

   ========  =====================  =====================  ==============
   corner    nominal, rise / fall   8 samples (ps)         trim gap
             (ps), drawn            drawn                  (points)
   ========  =====================  =====================  ==============
   tt        19.61 / 15.67          13.14 to 24.48         0.51 to 0.85
   ss        16.93 / 12.16          7.81 to 21.25          0.67 to 0.83
   ss_cold   20.88 / 15.18          9.79 to 26.84          0.67 to 0.83
   ff        23.44 / 19.09          16.02 to 26.68         0.10 to 0.32
   ========  =====================  =====================  ==============

   The schematic path gave 13.01 / 12.14, 10.25 / 10.19, 12.89 / 12.28
   and 16.68 / 14.86 ps nominal, 5.26 to 24.01 ps over the samples and
   trim gaps of 0 to 0.49 point. With the dac and chains drawn and nol
   still on its schematic, the nominal part at ss read 11.94 / 9.46 ps, so
   the chains moved the rising edge by +1.7 ps and the falling edge by
   -0.7 ps, and nol's wiring the rest. The samples are new draws too: the
   kit gives out its draws in the order of the instances, which the
   extractions reorder, so no sample of the drawn path is the same part as
   the sample of the same number on the schematic path. Two values lie
   over 25 ps, both on the rising edge (26.84 ps at ss_cold sample 6,
   26.68 ps at ff sample 6), while the lowest falling edge lies at 7.81 ps.
   The cw bench's stress figure at ff rose from 1.594 to 1.605 V.

Attempt 5 at the nonoverlap row: the drawn path centred
   Changed: the P turn-on pull-up of nol (xp4p, stage 4 of the P path)
   went from 2 x 1.05u to 2 x 1.13u in the schematic and the layout. It
   turns the P switch on sooner, so it lowers the rising SW edge alone,
   which the drawn path had lifted 4 to 5 ps over the falling one. 2 x
   1.10u was run alongside. The cw bench at the four corners over 8
   samples (1.05u on commit eaab39d, 1.10u on a copy of it with only the
   pull-up changed, 1.13u on commit 965c464):

   ========  ==================  ====================  ==============  ======
   pull-up   nominal, rise /     corner span of the    8 samples       outside
             fall at ss (ps)     nominal parts (ps)    (ps)
   ========  ==================  ====================  ==============  ======
   1.05u     16.93 / 12.16       12.16 to 23.44        7.81 to 26.84   2 high
   1.10u     12.09 / 11.91       11.91 to 21.52        2.35 to 24.06   3 low
   1.13u     9.41 / 11.75        9.41 to 20.45         4.74 to 23.41   1 low
   ========  ==================  ====================  ==============  ======

   1.13u was kept because its nominal parts span 9.41 to 20.45 ps over the
   corners, centred on the window's 15 ps, not because of its samples.
   The widths moved the extraction's device order, so the kit's draws went
   to other devices and each column of samples is a new set of parts (the
   falling edges moved by up to 7 ps where only the rising edge's pull-up
   changed). With 1.13u one value of 64 lies outside, 4.74 ps on the
   rising edge of ss sample 8, trim gaps are 0.04 to 0.76 point, and the
   cw bench's stress at ff reads 1.608 V. The row stays open. The sample
   spread of the drawn path (a sigma of 3.7 to 3.9 ps over the 16 values
   of ss and ss_cold), in a window that must also hold the 11 ps corner
   span of the nominal parts, gives the reach of Attempt 4's analysis: a
   set of 8 samples often lands inside, and the yield does not.

Drift of the trimmed non-overlap over the corners
   Cause: measured stage by stage before anything was resized. The nol
   bench now runs each corner and then the trim point (27 C, 1.2 V) of the
   same process in one session, and a scratch copy of it printed the 50%
   crossing of every node of both paths after each d edge. On the drawn
   nol at code 8 the rising edge moved -8.3 ps from the trim point to ss,
   -5.0 ps to ss_cold and +8.4 ps to ff (falling -4.4, -2.2 and +2.5 ps).
   Three terms set it. The starved ramps go as C V / I from the fixed
   bench current, so their difference grows with the supply. The idac
   stages at the trimmed codes draw about 2 mA through 3 um switches, so
   they are switch-limited and behave like plain gates, which shrink with
   the supply and grow with a slow process. The iref stages, at 704 uA,
   were limited by their current and turned on later at -40 C, which made
   the non-overlap about 3 ps larger cold than hot at 1.08 V. Both the
   ramp term and the switch-limited term lower the non-overlap at low
   supply and raise it at high supply, and on the drawn path the P turn-on
   pull-up of Attempt 5 (wider than the N turn-off one) added to it. The
   driver chains add a plain-like term of their own: drvp's rising edge
   lags drvn's by 10 ps at the trim point of the ss process and 13 ps at
   ss (drivers bench, 30 ps input ramps), +3.1, +2.5 and -1.4 ps on the
   rising edge at ss, ss_cold and ff. A whole-macro drift deck (code 3, CW
   1100, the corner and then the trim point in one session, nol on its
   schematic with its measured wiring added) took 50 s for four corners
   and stood in for the cw bench while searching.

   Every knob found falls into one of two kinds. Plain-like delay on the
   turn-on side (narrower turn-on pull-ups, narrower iref switches, wider
   idac switches) moved the whole-macro drift by about +0.37, +0.43 and
   -0.13 ps at ss, ss_cold and ff for each ps it added at tt. Ramp (fewer
   iref starving fingers) moved it by about -0.1, -0.04 and +0.23 ps for
   each ps. No positive mix of the two zeros both ss and ff, and with the
   temperature term left over the best is about +1.3 ps at ss and ff and
   +2 ps at ss_cold for 15 ps of non-overlap, with about 40% of it plain
   delay on the turn-on side. Narrower iref switches also cut the
   temperature term, from 3.2 to 1.8 ps between ss_cold and ss.

Attempt 6 at the nonoverlap row: drift balance
   Changed in nol's schematic and layout: the switches and steering
   devices of the two iref stages (xp1n, xp1x, xn4n, xn4x) from 3 x 1u to
   3 x 0.8u, the iref starving devices (xp1s, xn4s) from 11 to 13 fingers
   of 5u, and the turn-on pull-ups xp4p and xn1p from 2 x 1.13u and
   2 x 1.035u to 2 x 1.19u and 2 x 1.08u. Candidates on the whole-macro
   drift deck (code 3, ps, rise / fall, ss, ss_cold, ff):

   ==========================================  ============  ============  ============
   nol                                         ss            ss_cold       ff
   ==========================================  ============  ============  ============
   drawn path of Attempt 5 (schematic proxy)   -4.6 / -4.3   -1.5 / -1.8   +5.6 / +4.6
   iref switches 0.8u, 13 starving fingers     +1.8 / +1.4   +3.7 / +3.0   +1.7 / +2.1
   the same, iref switches 0.7u                +5.5 / +4.3   +7.0 / +5.9   +0.1 / +0.8
   0.8u, pull-ups 1.3u and 1.2u                -1.4 / -0.8   0.0 / n.a.    +2.8 / +3.7
   0.8u, pull-ups 1.19u and 1.08u (kept)       +0.6 / +0.1   +2.3 / +1.5   +2.1 / +2.6
   0.7u, pull-ups 1.305u and 1.139u            +2.3 / +1.3   +3.2 / +2.5   +1.3 / +1.9
   kept, on its extraction                     0.0 / -0.5    +1.9 / +1.2   +3.1 / +2.8
   ==========================================  ============  ============  ============

   Result: the cw bench's nominal parts (signoff sim at the four corners,
   drawn path with the new nol, the old dac) read 13.54 / 12.17 ps at tt,
   13.02 / 12.66 at ss, 15.00 / 14.40 at ss_cold and 16.45 / 14.34 at ff,
   all at code 3, against 9.41 to 20.45 ps before. Each sweep reads 1.2 ps
   under the steady value, because the bias has not settled 2 periods
   after a code step, so against the trim point the drift is about 0 /
   -0.5 ps at ss, +2.0 / +1.2 at ss_cold and +3.1 / +2.5 at ff. The trim
   gaps were 0.52, 0.60 and 0.04 point. The 2 ps budget is met at ss and
   ss_cold and missed by about 1 ps at ff, where what is left is the ramp
   term's growth with the supply and the cold part of the temperature
   term. make yield on commit ab37993 (with the dac's series path and the
   EN order merged, and the P iref starving device at 14 fingers, which
   lowered the rising edge by about 2.5 ps) read the nominal parts at
   12.07 / 12.57 ps at tt, 10.14 / 13.26 at ss, 12.86 / 15.03 at ss_cold
   and 16.83 / 14.86 at ff, a drift of about -1.1 / -0.4, +1.6 / +1.4 and
   +4.6 / +2.8 ps against the sweep's offset at tt. Over 32 samples the
   sigma is 3.7 / 3.9 ps at tt, 6.4 / 6.0 at ss, 6.9 / 6.3 at ss_cold and
   2.8 / 3.0 at ff, and the estimated fallout 5.7% at tt, 48% at ss and
   0.3% at ff (72% at ss before). Samples 9 to 32 spread about twice as
   far as samples 1 to 8, on the old design and the new alike, so the
   earlier sigmas from 8 samples were low. The sigma, not the drift, now
   sets the fallout, and its contributors at the ss process have not been
   measured on these 32 samples.

nol's drift row at code 8
   Cause: nol alone, at code 8 with ideal bias currents, is the worst case
   of the switch-limited term, since code 8 puts 4 mA through each idac
   stage. The row misses at ff on the rising edge in every design tried
   (nol bench, ps, rise / fall, ss, ss_cold, ff): the drawn nol of Attempt
   5 -8.3 / -4.4, -5.0 / -2.2, +8.4 / +2.5; idac switches widened to 1.3u,
   1.6u and 2u (schematic with wiring) +7.7, +6.4 and +5.1 ps at ff on the
   rising edge; iref switches 0.8u with 13 starving fingers -0.5 / -0.1,
   +1.2 / +0.4, +6.4 / +2.0; and the kept design on its extraction
   +1.8 / +1.9, +0.1 / +1.1, +6.6 / +2.4. Widening the idac switches far
   enough to take the rising edge at ff under 1.5 ps would put the
   whole-macro drift at ss and ss_cold well over 2 ps (the table of
   Attempt 6), and the trimmed codes, not code 8, set the part's yield.
   Fix: none. The row stays open with these figures.

nol's turn-on skew row measured at the reader cells
   Cause: the row compared d to sp rising with d to sn falling. The P
   turn-on path then holds the iref-starved edge of ap and the nol reader
   that reads it, and ends on the plain pull-up of sp, whose reader sits
   in drvp; the N turn-on path holds the plain pull-up of an and the nol
   reader that reads it, and ends on the starved edge of sn, whose reader
   sits in drvn. A reader of a slow pull-up ramp is about 30 ps slower at
   ss than a reader of a starved ramp, so the row measured that asymmetry
   (32.3 and 34.4 ps at ss and ss_cold on the kept design), not a
   mismatch of the two paths. At the outputs of the reader cells of sp
   and sn (the first stage of drvp and drvn, nol's reader cell), both
   paths have passed one starved edge, one plain pull-up and a reader of
   each.
   Fix: the row takes the turn-on paths to those reader outputs, with the
   same 8 ps bound. The old figure is still printed, as
   turn_on_skew_outputs_ps. Attempt 6 read 2.0, 4.7, 4.9 and 7.5 ps at
   tt, ss, ss_cold and ff (the drawn nol of Attempt 5 read 2.7, 7.1, 7.4
   and 10.3 ps there on its schematic). With the data gate of the EN order
   in front of both paths the ff figure rose to 9.8 ps, and the P iref
   starving device went from 13 to 14 fingers, which speeds the P turn-on
   at ff most: 0.27, 5.12, 4.83 and 6.67 ps in the CI run of commit
   41f7433.

nol's turn-on skew row missed on its schematic
   Cause: the row bounds the P-against-N turn-on difference of nol alone at
   8 ps, the budget that the architecture gives the whole turn-on path
   from d to the switch gates. nol alone parts by 15.5 ps at ss and 17.4 ps
   at ss_cold on its schematic (1.8 ps at tt, 6.9 ps at ff) and by 31.6 and
   34.6 ps on its extraction (nol bench, ideal bias currents), and with
   the P pull-up of Attempt 5 by 35.8 and 38.7 ps on the extraction
   (11.0 ps at tt, 5.6 ps at ff). The N path
   turns on through the plain 2 x 1.035 um pull-up on an, which slows at ss
   far more than the starved edge of the P path, and each fF on an costs
   the N path 2.8 ps against 1.75 ps for each fF on ap at tt. The isolated
   pulse at SW, which the pulse_width row judges, takes in the whole path
   with the chains.
   Fix: see nol's turn-on skew row measured at the reader cells, above.

dac ratio at code 8 low at ss
   Cause: idac over iref at code 8 reads 5.68% under 170/32 at ss, 4.41%
   at ss_cold, 2.51% at tt and 1.78% at ff, on the schematic and on the
   extraction alike (dac bench, a DC figure). An operating point at code 8
   showed why. Every series switch runs in triode, not saturated, so each
   mirror drain follows its output, and nol's two equal input diodes hold
   idac 0.18 to 0.24 V above iref at code 8, while the unit mirrors are
   still on their knee there (at ss a unit gives 3.8% less current with
   0.30 V across it than with 0.46 V). The trim path's two switches drop
   0.09 V and the reference path's one switch 0.136 V, so the switch drops
   alone do not explain it. A cascode has no room at ss (0.35 V left for
   mirror and cascode at idac's 0.734 V).
   Fix, three attempts (schematic, error at ss / ss_cold / tt / ff): the
   reference branch through an always-on copy of a bit switch and an EN
   switch at the trim branch's density, the base through its own copy,
   3.69 / 2.04 / 1.14 / 0.64%; the reference EN switch at 2 x 2u, which
   takes up the output voltage difference, 2.02 / 0.36 / 0.32 / 0.03%;
   and, kept, the same with the IBIAS diode's drain copy at 0.6u so that
   the diode drain sits with the reference mirror's, 2.25 / 0.44 / 0.34 /
   0.03% (the same on the extraction, dac bench). iref moved from 68.3 to
   67.8 uA at tt and idac by up to +1.5% at tt and +2.4% at ss.

IBIAS wiring in the drawn dac
   Cause: the gate line of the mirror array carries 111 fF of wiring in
   the extraction (65.8 fF to vdd, 12.8 fF to the substrate and the rest to
   the mirror drains), on top of the devices' 349 fF, against the 0.15 pF
   budget. A first cut with gate contacts on both sides of every mirror row
   gave 170 fF.
   Fix: the mirror rows take their gate contacts on one side only. The
   node stays over its budget (IBIAS node capacitance over its budget).

Planted drvn fault refused by its own build
   Cause: the faults check of the CI run of commit 1f190b3 failed, because
   the drvn fault, one 5u finger in place of three of 16.67u, left drvn's
   layout unmatched to its own patched schematic (8 nets in the layout
   against 7, with m1 to m3 unmatched), so ``make drvn`` stopped in LVS
   and the build was no catch. Why layout/chain.tcl draws a one-finger
   row that way was not traced.
   Fix: the fault writes and draws three fingers of 5u. In the CI run of
   commit ce7de28 the pulse_width row caught it with a 153.8 ps low pulse
   at ss.
