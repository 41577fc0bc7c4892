Design review
=============

The plan was reviewed before any circuit was drawn, and again later by a
second reading of the plan and the specification. Nothing was simulated in
either review. The first review gave R1 to R9 and the second gave S1. Each
finding below names the run or test that now covers it and what that run
shows today, from the sign-off run of commit ef5ab8a on the schematic (the
transistor netlist with estimated wire loads, since no layout exists yet).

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
       corner), every corner and 8 samples. The nominal part stays between
       5.2 and 10.2 ps at every corner; mismatch samples reach -4.3 to
       19 ps, open. Crossing runs: not run yet.
   * - R2
     - A DAC of 8 + code units steps 4.3 ps at low codes and 0.6 ps at high
       codes, so the trimmed code can miss the best efficiency by more than a
       point.
     - serious
     - Reference of 32 units, trim branch of 30 base units plus binary 1, 2,
       4, 8. The search takes the first code whose VDDPA current falls by
       less than 1%, else 15.
     - Row trim_efficiency (cw.trim_gap_pts) and the printed code, every
       corner and 8 samples. 0.1 to 3.9 points, open (see S1).
   * - R3
     - At EN rise and fall the starving bias is missing while the unstarved
       edge still acts, so both switches conduct (90 to 200 mA).
     - blocker
     - EN forces the nol outputs with unstarved devices (P off before N on,
       released in the other order), releases only after the bias is good,
       and gates the mirror outputs, never the IBIAS diode.
     - enable bench, every corner: enable_time met (2.2 to 3.3 ns);
       enable_shoot_through, the current through both switches at once, met
       (7.5 to 17.2 mA); enable_peak_current, the VDDPA peak, open (47 mA
       at tt and 78 mA at ff, from normal switching of SW).
   * - R4
     - A fresh settle for each of 16 codes makes the cw bench overrun CI
       several times.
     - serious
     - One ngspice session a run, the code sweep in one transient with the
       resonator state carried, then the corner in one more transient.
     - One cw run at tt takes 142 CPU-seconds and the whole sign-off run
       105 CPU-minutes (README).
   * - R5
     - A repeating 1100 shifted by two bits equals its inverse, so an
       inverted switch node scores no bit errors.
     - serious
     - The typ stimulus starts with 24 zeros, an isolated 1 and 24 zeros.
       The latency comes from the first SW edge after the preamble.
     - Rows function_typ (met) and function (open at ss and ss_cold, where
       the latency of 709 ps exceeds the 600 ps window); tcltest cases
       stream-inverted, stream-too-late, stream-no-edge and
       stream-lost-pulse.
   * - R6
     - The load current slews SW during the dead time, so an isolated pulse
       narrows as the non-overlap grows and code 8 alone bounds nothing.
     - serious
     - The pulse bench runs high and low isolated bits at codes 0 and 15.
     - Row pulse_width, four widths at every corner. 193 ps at ss_cold for
       the low pulse at code 15, open; 222 to 296 ps elsewhere.
   * - R7
     - A 22 nH coil and 0.8 pF at SW leave drain efficiency near 68% at tt.
     - serious
     - 15 nH with 4.24 ohm and 2.08 pF, at most 0.7 pF at SW.
     - Rows drain_efficiency (76.9 to 78.5%) and drain_efficiency_typ
       (77.6% at tt), both met; cw.h3_dbc prints -21.4 to -21.6 dBc.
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
       to lower the VDDPA current by 1%. Held: with the first-cut dac and nol
       (binary units equal to the base unit) the cw bench at tt stopped at
       code 3, 0.8 to 1.5 ps of non-overlap.
     - serious
     - Binary trim units three times the base unit, with the starved stage
       shortened so that code 15 stays near 30 ps.
     - Rows nonoverlap and trim_efficiency (cw bench). The nominal part now
       stops at code 2 at every corner, 7.3 and 7.6 ps at tt. The trimmed
       code's efficiency still lies 2.6 points below the sweep's best at tt,
       because efficiency keeps rising with non-overlap up to code 15; open,
       listed in signoff/pending.
