Design review
=============

The plan was reviewed before any circuit was drawn, and again after the
first cut by a reading of its netlists, waveforms and sign-off run. Nothing
was simulated in the reviews themselves. The first review gave R1 to R9, a
second reading of the plan gave S1, the review of the first cut gave L1 to
L4, a reading of the revised plan gave V1 to V5, and a review of the
built design gave W1 to W5. Each finding below names the run or test that
now covers it and what that run shows. The figures of R1 to R3, L2 to L4,
V1, V2, V4 and W1 to W5 come from the CI run of commit 8b34787 (the
README's results table), unless the row names another run. The others come
from the runs of commit 9241fd8. In both, the core is drawn and extracted
and every other block is on the schematic. The figures named as on the
drawn timing path come from the CI run of commit ce7de28, where nol, dac,
drvp and drvn are drawn and extracted too.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run or test, status now
   * - R1
     - A fixed turn-on delay against a starved turn-off delay lets the
       non-overlap drift from 15 ps at trim to about 26 ps at ss and 4 ps at
       ff.
     - blocker
     - Both edges of each path pass the same starved cell, the turn-on edge
       starved by the reference branch and the turn-off edge by the DAC,
       from one mirror. Driver chains have equal stage counts.
     - Row nonoverlap (cw bench, trim at 27 C and 1.2 V, held to the
       corner), every corner and 8 samples: 5.26 to 24.01 ps, met after
       attempt 4; the nominal part lies at 10.2 to 16.7 ps. Crossing runs
       in doc/crossings.rst (on an earlier design).
   * - R2
     - A DAC of 8 + code units steps 4.3 ps at low codes and 0.6 ps at high
       codes, so the trimmed code can miss the best efficiency by more than a
       point.
     - serious
     - Superseded by L3 and V3: the trim branch is a base of 18 units with
       bits of 15, 60, 76 and 152 (not binary, U7) against a reference of 32. The search takes the
       first code whose VDDPA current falls by less than 1%, else 15.
     - Row trim_efficiency (cw.trim_gap_pts) and the printed code, every
       corner and 8 samples: 0 to 0.49 point, met after attempt 4.
   * - R3
     - At EN rise and fall the starving bias is missing while the unstarved
       edge still acts, so both switches conduct (90 to 200 mA).
     - blocker
     - EN forces the nol outputs with unstarved devices (P off before N on,
       released in the other order), releases about 4 ns after EN rises, and
       gates the mirror outputs, never the IBIAS diode.
     - enable bench, every corner: enable_time met (2.2 to 3.9 ns);
       enable_shoot_through 0 to 0.24 mA, met, now that it counts current
       only while both switch gates are on (W3). The VDDPA peak is
       printed.
   * - R4
     - A fresh settle for each of 16 codes makes the cw bench overrun CI
       several times.
     - serious
     - One ngspice session a run, the code sweep in one transient with the
       resonator state carried, then the corner in one more transient.
     - CPU time of one cw run and of the whole sign-off run, in the
       README.
   * - R5
     - A repeating 1100 shifted by two bits equals its inverse, so an
       inverted switch node scores no bit errors.
     - serious
     - The typ stimulus starts with 24 zeros, an isolated 1 and 24 zeros.
       The latency comes from the first SW edge after the preamble.
     - Rows function_typ and function, met at every corner (latency 370 to 713 ps);
       tcltest cases stream-inverted, stream-inverted-late, stream-too-late,
       stream-no-edge and stream-lost-pulse.
   * - R6
     - The load current slews SW during the dead time, so an isolated pulse
       narrows as the non-overlap grows and code 8 alone bounds nothing.
     - serious
     - The pulse bench runs high and low isolated bits at codes 0 and 15.
     - Row pulse_width, four widths at every corner: 255 to 282 ps at every corner, met.
   * - R7
     - A 22 nH coil and 0.8 pF at SW leave drain efficiency near 68% at tt.
     - serious
     - 15 nH with 4.24 ohm and 2.08 pF, at most 0.7 pF at SW.
     - Rows drain_efficiency (74.0 to 76.4%) and drain_efficiency_typ (74.8% at tt), met
       with the extracted core; cw.h3_dbc prints -21.4 to -21.5 dBc.
   * - R8
     - Two starved inverters back to back are read at different thresholds,
       so the two SW edges part by about 28 ps at ss_cold.
     - serious
     - Each path is starved, plain, plain, starved, and every starved node
       is read by one plain reader cell with one load.
     - Row pulse_width at ss_cold and every other corner (see R6).
   * - R9
     - The enable bench would judge the disabled tail of its own run, pass a
       stuck output, or reject a legal 20 ps duty-cycle skew.
     - serious
     - Judge only between the EN edges, with a steady latency for each edge
       direction and at least 20 good edges.
     - Row enable_time, met at every corner; tcltest cases
       valid-stops-at-disable, valid-stuck, valid-duty-skew,
       valid-stray-edge and valid-too-few.
   * - S1
     - With steps of 2 to 4 ps the 1% trim rule stops before the non-overlap
       reaches 5 ps, because one step removes too little shoot-through charge
       to lower the VDDPA current by 1%. Held on the first cut: the cw bench
       at tt stopped at code 3, 0.8 to 1.5 ps.
     - serious
     - Superseded by L3, V2 and V3: a DAC curve that is steep through the
       overlap and flat on top, and later turn-on edges at every code.
     - Rows nonoverlap and trim_efficiency (see R1 and R2). Every sample
       now stops at code 2 or 3.
   * - L1
     - At ss and ss_cold the latency from input to SW is 709 and 710 ps, so
       the 600 ps sampling window counted every bit as an error.
     - serious
     - Latency from the isolated preamble bit, accepted from 0 to 1.5 ns,
       and printed.
     - Row function, met at every corner (latency 370 to 713 ps); tcltest cases
       stream-slow-corner (710 ps, no errors) and stream-inverted-late
       (900 ps, inverted, errors).
   * - L2
     - The VDDPA peak over the EN edges is 47 mA at tt and 78 mA at ff with
       perfect forcing, because charging SW draws that on every edge.
     - serious
     - The project row bounds the current through both switches at once
       (enable.shoot_ma); the VDDPA peak is printed only.
     - enable bench: 0 to 0.24 mA at every corner, met (see W3).
   * - L3
     - Efficiency rises about 0.1 point per ps of dead time, so the best
       code of a sweep is code 15 and the trimmed code lay 0.1 to 3.9
       points below it.
     - blocker
     - A trim curve steep through the overlap and flat on top (steered
       starving stages whose series switch limits the current at high
       codes), with the search stopping near 14 ps.
     - Row trim_efficiency: 0 to 0.49 point, met after attempt 4, where
       the curve is flat from code 2. The sweep files of the cw bench
       (sweep.csv in each run folder) show the curve.
   * - L4
     - Within one sample the two SW edges part by up to 21 ps, and code 8
       spans 11 to 35 ps at tt.
     - blocker
     - Measure the contributors first (doc/failures.rst, Mismatch parting
       the two SW edges), then long-channel steered starving devices and
       mirrors, and driver chains retapered.
     - Row nonoverlap: 5.26 to 24.01 ps over all corners and samples,
       met after attempt 4. The two edges of a sample still part with a
       sigma of 4.6 ps at tt and 7.4 to 7.9 ps at ss and ss_cold.
       Contributor tables in doc/failures.rst (Attempt 4).
   * - V1
     - With 5 ps of skew and 4 ps of drift, a sample trimmed to 7 ps sits
       at 0.5 ps on its low edge at the corner.
     - blocker
     - Skew at most 4 ps, drift at most 2 ps, trimmed mean 10 to 20 ps.
     - Row nonoverlap: 5.26 to 24.01 ps over all corners and samples,
       met. Drift of the nominal part from the sweep at 27 C and 1.2 V to
       the corner run (cw bench, commit 6d35885): +1.3 to +1.4 ps at tt
       (the sweep's own measurement against the corner run), -1.8 to
       -2.0 ps at ss, +0.1 to +1.0 ps at ss_cold and +4.1 to +5.1 ps at ff,
       so the 2 ps budget is missed at ff.
   * - V2
     - The whole shoot-through at code 0 is only about 1% of the VDDPA
       current, so the search stops one code after the first code out of
       deep overlap.
     - blocker
     - Code 0 deep in overlap on both edges in every sample, and large
       steps around the crossing.
     - cw sweep files: code 0 lies at least 14.1 ps into overlap on both
       edges at 27 C and 1.2 V in every sample, and the search stops at
       code 2 or 3.
   * - V3
     - The block table and the trim section described different DACs.
     - serious
     - One definition, in circuits/dac.spice and the README.
     - Row nonoverlap (see V1).
   * - V4
     - Dead time costs pulse width below 25 ps too, about 1.1 ps per ps at
       ss_cold.
     - serious
     - Code 15 kept near 20 ps by the flat top of the trim curve, and the
       d2c, P and N path and history terms each within 8 ps.
     - Row pulse_width: 235.6 to 282.2 ps at every corner, met.
   * - V5
     - The review record did not match the revised plan.
     - serious
     - This table covers every finding of both reviews.
     - This document.
   * - W1
     - After three recorded attempts, 5 of 64 trimmed edges lay over 25 ps
       at ss and ss_cold and four ss-process samples stopped at code 2 with
       1.09 to 1.12 points less efficiency than code 15.
     - blocker
     - Attempt 4: a trim DAC of 18 + 15, 60, 76 and 152 units, flat from
       code 2, so the stopping code no longer matters; turn-on pull-ups
       that centre the trimmed part; nol, drvp and drvn written as the
       fingers the layout will draw (doc/failures.rst, Attempt 4).
     - Rows nonoverlap and trim_efficiency, every corner and 8 samples
       (cw bench, CI run of commit 8b34787): 5.26 to 24.01 ps, trim gap 0 to 0.49 point, both met.
       On the drawn timing path (CI run of commit ce7de28): 4.74 to 23.41 ps,
       one value of 64 under 5 ps, open after Attempt 5; trim gap 0.04 to
       0.76 point, met.
       Contributor table and the reach analysis in doc/failures.rst.
   * - W2
     - SW reaches 1.60 to 1.69 V at ff against the 1.6 V that the sg13_lv
       cards give every terminal pair, and no bench measured it.
     - serious
     - Every bench that switches SW prints the largest terminal-pair
       voltage of each switch and final-driver device (stress_v), with a
       row at 1.6 V for each. Five changes were tried at ff; none brings
       the dead-time excursion under 0.28 V past a rail.
     - Rows stress, stress_typ, stress_pulse, stress_enable and
       stress_model (CI run of commit 8b34787): stress met at every corner (1.594 V at ff on cw, 1.608 V and open on the drawn timing path in the CI run of commit ce7de28); at ff stress_typ and stress_model 1.605 V, stress_pulse 1.631 V and stress_enable 1.762 V, met at tt, ss and ss_cold. Open at ff with its cause
       (doc/failures.rst, Switch node beyond the rails at ff).
   * - W3
     - enable_shoot_through counted the charging of the SW-to-VDDPA
       capacitance as current through both switches (37.7 mA at ff).
     - serious
     - The smaller supply current counts only while both switch gates are
       more than 0.2 V past their off level.
     - Row enable_shoot_through (CI run of commit 8b34787): 0 to 0.24 mA, met; tcltest
       cases for a forced overlap (counted) and SW charged with one switch
       off (not counted); code 0 on a copy of the bench reads 79.4 mA at tt.
   * - W4
     - The merged core gave 1.6 points more drain efficiency than the
       per-finger netlist.
     - serious
     - The kit gives a device one finger's outer fringe whatever its ng,
       so the merge adds the fringe of the other fingers from gate to drain
       and source.
     - cw bench at tt on commit 4347a15 (layout/merge_check.toml): 6.347
       dBm and 73.10% on both netlists, against 74.8% merged without the
       fringe.
   * - W5
     - rx_d2c at the ss_bcs crossing uses 7.8 ps of its 8 ps width budget
       with d 45 mV under the supply, cause not traced.
     - minor
     - None. The receiver did not change, so the entry stays as written in
       doc/crossings.rst.
     - Crossing runs of doc/crossings.rst (not rerun).

Review of the drawn timing path
-------------------------------

A review of commit 9f766b8, with the whole CI rerun on a clean clone, gave
T1 to T5 and a reading of the revised plan gave U1 to U5. A run of EN
rising into a running stream gave U6, and a reading of the dac gave U7.
Their figures come from the CI run of commit 41f7433 on the drawn path
(core, nol, dac, drvp and drvn extracted), from make yield before (commit
9f766b8) and after (commit ab37993), and from the runs that each row names.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run or test, status now
   * - T1
     - The trimmed non-overlap drifted 11 ps over the corners (9.41 / 11.75
       ps at ss against 20.5 / 18.9 ps at ff), so about one part in five
       of the ss process would miss 5 to 25 ps.
     - blocker
     - Measured stage by stage (doc/failures.rst, Drift of the trimmed
       non-overlap over the corners): the starved ramps grow with the
       supply while the switch-limited idac stages shrink with it. Attempt
       6 keeps about 40% of the non-overlap as plain delay on the turn-on
       side (narrow iref-stage switches, retuned pull-ups and iref
       starving devices), which also cuts the temperature term.
     - make yield before and after (README, Yield of the non-overlap):
       estimated fallout of the ss process 72% before and 48% after, ff 3.5%
       and 0.3%, tt 2.4% and 5.7%, with a sample sigma of 6.0 to 6.9 ps
       at the ss process. Row nonoverlap: open again on the draws of the
       CI run of fde0d1a (5 of 64 values outside, least 0.89 ps); on commit
       00f87eb make yield gives 53% at the ss process, open as
       nonoverlap_yield. The 2 ps drift
       budget is missed by about 2.6 ps at ff, and the sample sigma, not
       the drift, now sets the fallout.
   * - T2
     - nol's turn-on skew row read 35.8 and 38.7 ps at ss and ss_cold.
     - serious
     - The row compared a path ending on a starved edge with one ending on
       a plain pull-up, whose readers sit in the chains; it now takes both
       turn-on paths to the reader cells of sp and sn (doc/failures.rst,
       nol's turn-on skew row measured at the reader cells), and the P
       iref starving device went to 14 fingers to balance them at ff.
     - nol configuration: turn_on_skew 0.27, 5.12, 4.83 and 6.67 ps at tt, ss, ss_cold and ff, met; the old figure is
       still printed (turn_on_skew_outputs_ps).
   * - T3
     - The DAC's code-8 ratio was 5.68% low at ss.
     - serious
     - The reference branch passes a copy of a bit switch and a 2 x 2u EN
       switch, the base its own bit-switch copy, and the IBIAS diode's
       drain copy is 0.6u (doc/failures.rst, dac ratio at code 8 low at
       ss).
     - dac configuration: ratio_code8 0.34, 2.25, 0.44 and 0.03% at tt, ss, ss_cold and ff, met, and the configuration signs PASS.
   * - T4
     - EN falling left both switches off for 250 ps (1.764 V across P at
       ff), and the steady stress at ff had no cause or rating.
     - serious
     - The EN order of the plan: a release latch and a 1 ns backstop on
       the data, the forcing and the dac outputs off after the backstop.
       The stress term was read on the pulse and enable benches and the
       levers tried (attempts 6 to 8); what is left is rated.
     - make en-phase (no phase leaves both switches off longer than the
       normal dead time); enable bench at ff 2.8 ps with both switches off against 2.7 ps on normal edges; rows stress_typ,
       stress_pulse, stress_model and stress_enable open at ff
       (signoff/pending); make rating in the datasheet.
   * - T5
     - IBIAS carries 0.46 pF against its old 0.15 pF budget.
     - minor
     - Budget 0.6 pF provided that a code step settles within the trim
       search's time per code. It does not: one-code steps leave idac up
       to 18% off 2.2 ns after the step at ss_cold (doc/failures.rst, Trim
       steps outlast the search's settling time).
     - enable_time 1.85 to 4.35 ns, met; the settling is open (trim_settling in
       signoff/pending).
   * - U1
     - Forcing the data at nol's input cuts a 1 into a runt when EN falls
       7 to 28 ps after a rising d edge.
     - serious
     - The release latch passes EN to the data gate only while the data is
       low; the backstop ends a 1 that has lasted 1 ns.
     - make en-phase at ff and ss_cold, codes 8 and 15, EN 0 to 60 ps
       after a rising d edge; the enable bench at the worst phase.
   * - U2
     - The stress model explained none of the steady excursions.
     - serious
     - Read on the waveforms: the turning-off switch's gate charge (0.18
       pC for P, 0.08 pC for N) sets the typ and pulse figures, and an
       opposing coil current of about 4.5 mA adds 0.10 to 0.15 pC on
       PRBS7 (doc/failures.rst, Switch node beyond the rails at ff: the
       term found).
     - Copies of the pulse and enable benches at ff; make rating gives VDD
       and VDDPA apart.
   * - U3
     - The yield arithmetic took a product across processes.
     - serious
     - make yield gives each process's fallout over its own corners and
       both edges, with the 90% upper bound of every sigma.
     - tcltest cases of the yield procedures in tests/measure.test;
       make yield before and after.
   * - U4
     - An 8 ps skew row cannot guard a 2 ps drift budget.
     - serious
     - nol's drift row, each edge at code 8 from 27 C and 1.2 V to the
       corner, at most 1.5 ps.
     - nol configuration: drift 1.21 / 1.89 ps at ss, 0.54 / 1.07 at ss_cold and 6.03 / 2.46 at ff (rise / fall), open (signoff/pending, after
       three recorded attempts).
   * - U5
     - Detuning costs power as the square of the cosine.
     - minor
     - The plan says so. No detuning was tried, since the waveforms show
       the coil current zero or aiding on the typ and pulse patterns.
     - None needed.
   * - U6
     - EN rising into a running 1100 stream never releases the drawn latch
       at tt, ss and ss_cold.
     - serious
     - A clock for each latch half, the release's opening as dd falls.
     - start bench, start_en met at every corner (CI run of b5d6d3c).
   * - U7
     - The trim DAC's bits weigh 1 : 4 : 5.07 : 10.1, not binary.
     - minor
     - Kept after three attempts: binary bits stop the search lower or
       starve code 0.
     - dac bench, bit_weights open (CI run of b5d6d3c).
   * - U8
     - A 1 ns supply ramp leaves IBIAS near VDD and sp floating.
     - serious
     - An IBIAS start-up aid in the dac; sp and sn forced until the
       bias-good delay.
     - start bench, both supply rows met (CI run of fde0d1a).
