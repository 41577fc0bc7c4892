# wavbolt

wavbolt is a voltage-mode class-D output macro for IHP SG13G2. It takes a 1-bit bandpass delta-sigma bitstream at 3.6 Gb/s on a 100 ohm differential input and switches an sg13_lv class-D stage whose switch node SW drives an external series resonator (15 nH at Q = 20, 2.08 pF) into 50 ohm. The carrier sits at fs/4 = 900 MHz. The macro runs from one supply of 1.08 to 1.32 V over -40 to 105 C.

The NMOS and PMOS switches get separate gate paths (dual-input drive). In each path both edges pass a current-starved inverter of the same cell, read by the same plain inverter. The edge that turns a switch on is starved by a fixed reference current and the edge that turns it off by the current of a 4-bit trim DAC, both mirrored from one diode. The non-overlap between the switch gates therefore follows C V (1/I_ref - 1/I_dac), and the trim code on the TRIM pins sets it without shortening short pulses. Each starving device is a long-channel mirror whose current is steered to the supply while its stage is idle, so its tail node never dumps charge into the starved node. The trim curve is steep from code 0 to code 2 and flat from there on, because code 2 already carries 78 of the DAC's units and the series switch of each starved stage limits the current at high codes. The supply-current search therefore stops at code 2 or 3, within about 2 ps and half a point of drain efficiency of code 15. The code is chosen once for each part at 27 C and 1.2 V, by the supply-current search described in the cw bench.

## Block diagram

```
 INP/INN --> rx --> d2c --d--> nol --sp--> drvp --> core --SW--> resonator --> 50 ohm
  (100 ohm diff)                  --sn--> drvn -->  (final drivers + switches)
 IBIAS --> dac (diode, reference branch, trim branch, receiver bias) --> nol, rx, d2c
 TRIM[3:0], EN ----^                 EN --> nol (enable sequencing, forcing)
```

| Block | File | Function |
|---|---|---|
| rx | circuits/rx.spice | 100 ohm termination, NMOS pair with rppd loads, tail mirrored from `irx` |
| d2c | circuits/d2c.spice | differential to CMOS `d` through a push-pull mirror output |
| dac | circuits/dac.spice | PMOS diode on IBIAS, reference branch of 32 units, trim branch of 18 units plus bits of 15, 60, 76 and 152 units (1 : 4 : 5.07 : 10.1, not binary), receiver bias; the reference and base branches pass copies of the bit switches, so every mirror drain sits alike; nol's bias_on gates the outputs; a start-up aid pulls IBIAS down while the mirrors are off after a supply ramp |
| nol | circuits/nol.spice | data gate with a release latch and a 1 ns backstop for the EN order, then P and N paths of starved, plain, plain, starved inverters whose starving currents are steered, not switched; enable forcing and the dac's bias_on |
| drvp, drvn | circuits/drvp.spice, circuits/drvn.spice | four-stage tapered chains, the first stage the same reader cell as in nol |
| core | circuits/core.spice | final drivers, 520 um PMOS and 165 um NMOS switches |
| wavbolt | circuits/wavbolt.spice | top level with estimated wire loads |
| resonator | circuits/resonator.spice | lumped 15 nH, 4.24 ohm and a 2.08 pF cap_cmim, outside the macro |

## Results

The figures below come from the `signoff run` of commit fde0d1a that `.ci/run` made on a clean clone with an empty HOME (the benches cw, pulse, typ, enable, start and model at all four corners, cw over the 8 fixed-seed mismatch samples as well), and doc/datasheet.md is generated from that run. The commits after fde0d1a change only README.md, doc/, signoff/pending's reasons and a comment in circuits/dac.spice, and were not rerun through CI. The core, nol, dac, drvp and drvn are drawn and extracted, and rx and d2c are on their schematics, with the netlists and mismatch draws given in a later section. Rows with 8 samples give the range over the samples at each corner. The corners are tt (1.2 V, 27 C), ss (1.08 V, 105 C), ss_cold (1.08 V, -40 C) and ff (1.32 V, -40 C). The trim runs at 27 C and 1.2 V for each process corner, so ss and ss_cold share their trimmed codes.

| Row | Limit | tt | ss | ss_cold | ff | Status |
|---|---|---|---|---|---|---|
| function_typ, bit errors (typ) | 0 at tt | 0 | | | | met |
| function, bit errors (typ) | 0 | 0 | 0 | 0 | 0 | met |
| latency, input to SW (typ, printed) | 0 to 1.5 ns window | 881 ps | 1351 ps | 1337 ps | 622 ps | |
| pout, output power (cw) | at least 4 dBm | 6.34 | 5.08 | 5.22 | 7.21 | met |
| drain_efficiency (cw) | at least 55% | 73.1 | 73.2 | 74.9 | 72.2 | met |
| nonoverlap after trim, 8 samples (cw) | 5 to 25 ps | 4.24 to 16.9 | 0.89 to 17.9 | 3.06 to 23.1 | 7.90 to 21.4 | open, 5 of 64 values outside |
| nonoverlap after trim, nominal, rise and fall (cw) | 5 to 25 ps | 13.2, 11.9 | 12.0, 12.2 | 14.8, 14.0 | 17.6, 14.3 | |
| trim_efficiency, 8 samples (cw) | at most 1 point | 0.21 to 0.59 | 0.45 to 0.70 | 0.45 to 0.70 | 0 to 0.12 | met |
| trimmed code, nominal and 8 samples (cw) | | 3 (one sample 2) | 3 | 3 | 3 (one sample 2) | |
| pulse_width, high and low, codes 0 and 15 (pulse) | 222 to 334 ps | 263 to 282 | 242 to 263 | 245 to 270 | 262 to 288 | met |
| supply_power (cw) | at most 22 mW at tt | 20.1 | | | | met |
| enable_time (enable) | at most 20 ns | 3.52 | 4.07 | 3.79 | 1.85 | met |
| enable_shoot_through, project row (enable) | at most 30 mA | 0 | 0 | 0 | 0 | met |
| both switches off over the EN edges, against the normal edges (enable, printed) | | 0, 0 ps | 0, 0 | 0, 0 | 2.8, 2.9 | |
| enable peak VDDPA current (enable, printed) | | 43.1 | 15.2 | 16.7 | 71.8 | |
| start_en, bit errors from 20 ns after EN rises into 1100 (start) | 0 | 0 | 0 | 0 | 0 | met |
| first SW edge after EN rises into 1100 (start, printed) | | 8.17 ns | 10.87 | 11.97 | 5.68 | |
| start_shoot_through, EN rising into 1100 (start) | at most 30 mA | 0 | 0.68 | 0 | 0 | met |
| start_supply, bit errors from 20 ns after a 1 ns supply ramp, EN tied high (start) | 0 | 0 | 0 | 0 | 0 | met |
| first SW edge after the supply ramp (start, printed) | | 8.36 ns | 13.32 | 12.01 | 5.74 | |
| start_supply_shoot_through, 1 ns supply ramp (start) | at most 30 mA | 1.94 | 1.63 | 0.92 | 2.19 | met |
| stress, project row, largest terminal-pair voltage of a core device (cw) | at most 1.6 V | 1.39 | 1.31 | 1.31 | 1.590 | met |
| stress_typ (typ) | at most 1.6 V | 1.42 | 1.25 | 1.33 | 1.602 | open at ff |
| stress_pulse (pulse) | at most 1.6 V | 1.46 | 1.28 | 1.36 | 1.632 | open at ff |
| stress_enable (enable) | at most 1.6 V | 1.50 | 1.33 | 1.45 | 1.698 | open at ff |
| stress_start (start) | at most 1.6 V | 1.40 | 1.23 | 1.35 | 1.590 | met |
| stress_model (transistor CW run of the model bench) | at most 1.6 V | 1.42 | 1.24 | 1.33 | 1.602 | open at ff |
| model_agreement, model against transistors, CW output power (model) | at most 0.5 dB | 0.008 | 0.018 | 0.023 | 0.008 | met |
| model_gain_change, gain change from 12 to 0 dB back-off against ideal switches (model) | at most 1 dB | 0.045 | 0.116 | 0.131 | 0.024 | met |
| CW drain efficiency, model and transistors at code 8 (model, printed) | | 75.0, 73.3% | 75.2, 73.5 | 77.2, 75.2 | 75.0, 72.4 | |
| nonoverlap_untrimmed, code 8, 8 samples (cw) | 5 to 25 ps | 5.38 to 17.9 | 2.96 to 19.7 | 4.77 to 24.6 | 8.19 to 21.1 | missed (stretch), 3 of 64 values outside |
| drain_efficiency_typ | at least 70% | 73.1 | | | | met (stretch) |
| ampm, carrier phase at 12 dB against 0 dB back-off (model) | at most 3 deg | 0.13 | 0.24 | 0.27 | 0.11 | met (stretch) |
| h3_dbc, third harmonic (cw, printed) | | -21.5 dBc | -21.4 | -21.5 | -21.5 | |

The whole macro works at every corner on its drawn timing path, and every binding row of the specification is met in every sample of this run except the non-overlap, which 5 of its 64 values miss (the least 0.89 ps, at ss in sample 8). The trim DAC is flat from code 2, so the supply-current search stops at code 3 (code 2 in one sample at tt and ff) and lies within 0.70 point of the best code's efficiency. The nominal parts lie at 11.9 to 17.6 ps over the corners. The start-up aid put devices into the dac's extraction, which reorders the kit's mismatch draws, so the 8 samples are new parts against the last run, whose values all lay inside 5 to 25 ps. Both say little about the yield, which `make yield` gives in the section after next from 32 samples: the sample sigma at the ss process (5.8 to 7.0 ps on commit 00f87eb; 5.1 and 5.7 ps at ss and ss_cold over both edges of the 8 samples here) loses about half of that process. `make yield` was not run on the start-up aid's commits.

The macro starts within 20 ns of EN rising into a running stream, and within 20 ns of a 1 ns supply ramp with EN tied high, at every corner, with at most 2.2 mA through both switches at once (Enable order).

The stress rows are the project's own, at the 1.6 V that the kit's sg13_lv cards give every terminal pair. At ff, with 1.32 V on both supplies, the turning-off switch's gate charge (0.18 pC for P, 0.08 pC for N) moves SW past a rail while both switches are off, and on PRBS7 an opposing coil current adds to it, so four rows miss there (worst 1.698 V on the enable bench, in steady PRBS7 switching; the cw row is met at 1.590 V). Three more levers were tried (doc/failures.rst, Switch node beyond the rails at ff: the term found). `make rating` gives the supplies at which every row holds, in doc/rating.md and the datasheet: at the ff process and -40 C every stress row holds up to 1.24 V on VDD and VDDPA together, typ and cw up to 1.30 V and pulse up to 1.28 V (make rating on an earlier commit, named in doc/rating.md). The EN edges do not leave both switches off longer than a normal edge.

The model follows the transistors' output power within 0.025 dB at every corner and the change of gain with back-off within 0.134 dB. Its drain efficiency reads 1.7 to 2.6 points above the transistors'. The cause was not measured: the model takes the switched capacitance as one linear value and has no gate-to-drain coupling of the switches, and either may account for it. No row judges the model's efficiency.

CPU time, measured on this machine with one ngspice thread a run: `.ci/run` on a clean clone of commit fde0d1a (tcltest, `make layout`, `signoff run` on signoff/core.toml, dac.toml, drivers.toml, nol.toml and wavbolt.toml, then `make datasheet`) took 157.5 CPU-minutes (9406 s user, 42 s system) and 22.8 minutes of wall time on an otherwise idle machine, 42.5 CPU-minutes under the 200 CPU-minute budget, and ended with exit status 0. The runs before it took 206.6 and 213.8 CPU-minutes (commits 4adbe80 and f56e8b8), on a day when the machine ran slower than on the 194.6 CPU-minute run of b5d6d3c, and the trim search's sweep now takes a 4 ps largest step (doc/failures.rst, cw bench over the CPU budget). Summed over their runs, with 8 run at a time:

| Bench | Runs | Wall time of its runs (minutes) |
|---|---|---|
| cw | 36 | 92.1 |
| enable | 4 | 16.5 |
| pulse | 4 | 8.8 |
| typ | 4 | 8.2 |
| model | 4 | 8.1 |
| start | 4 | 7.2 |
| faults check (typ at tt, pulse at four corners, each after its block's rebuild) | 5 | 146 s of check time |

The corner runs of cw and the start bench cap ngspice's time step at 2 ps and the cw sweep at 4 ps, and the model bench reads its gate edges from the whole macro. The last lines were SIGNOFF PASS for the core and the drivers and SIGNOFF OPEN for nol, the dac and wavbolt, whose failed items are all on the open list, signoff/pending, so the macro is not signed off yet. The faults check caught all four planted faults.

## Enable order

When EN falls, nol forces its data input to 0 through a data gate, so the last edge passes both paths with the normal trimmed non-overlap and the macro ends with the P switch off and the N switch on. EN reaches the gate through a release latch that is written only while the data is low at both ends of the gate's delay line, so a 1 that has started is never cut into a runt, and a copy of EN delayed by about 1 ns ends a longer 1 as a normal edge. Only after that copy are the static forcing devices switched on and the dac's outputs turned off (nol's bias_on output, about 3 ns after EN at tt). When EN rises, bias_on comes on at once with the data still held at 0, which is the state the forcing holds, and the data is released after the bias-good delay with the stream running, through the same latch.

Each half of the latch has its own clock. The release opens as the delayed data at the gate falls and closes two stages after the data rises, and the stop closes one stage after it. A two-bit zero run of a 1100 stream therefore leaves 438 ps at ss to write the release, and the latch is written in a zero run soon after the bias-good delay at every corner. In the CI run of commit fde0d1a the start bench, with EN rising into a running 1100 stream, saw the first SW edge 8.17, 10.87, 11.97 and 5.68 ns after EN at tt, ss, ss_cold and ff, and no bit error from 20 ns on. The gate adds about 315 ps at tt and 500 ps at ss_cold to both paths alike, which puts the latency at ss at 1.35 ns, inside the 1.5 ns window.

When the supply comes up with EN tied high, two things hold the macro until its bias is there. nol keeps sp and sn forced low (P switch off, N switch on) until the bias-good delay has passed, not just until EN, because the starved pull-downs carry no current yet and sp would float up to the reader's threshold. In the dac, a fast ramp leaves IBIAS within 0.15 V of VDD through the gate capacitance of the mirrors, and the 10 uA pin current alone would take about 20 ns at ss_cold to bring it back. A start-up aid there, a detector of eight unit fingers against a long NMOS, pulls IBIAS down while the mirrors carry less than 17 to 59% of their current (over the corners). It is off whenever IBIAS carries its current, also while EN is low. In the same CI run, a 1 ns ramp from 0 V gave the first SW edge 8.36, 13.32, 12.01 and 5.74 ns after EN crossed half supply at tt, ss, ss_cold and ff, no bit error from 20 ns on, and at most 2.2 mA through both switches. The start bench runs the nominal parts and code 3 only. Scratch runs of its supply case on the netlists of commit bec8e8c, at ss_cold and ff, gave no bit error from 20 ns after EN with 10 and 30 ns ramps (at most 1.4 mA through both switches), and none from 20 ns after the supply came back from a 50 ns dip to 0.8 V.

`make en-phase` places the EN falling edge 0 to 60 ps after a rising d edge in 5 ps steps, at ff and ss_cold, codes 8 and 15. On commit dfea476 both switches were off for 2.9 ps at ff and code 8 against 2.6 ps on the same run's normal edges, and 4.5 to 4.6 ps against 4.3 ps at code 15, flat over the phase, with 1.488 V of stress after the EN edge; at ss_cold the gates never both sit off. The enable bench takes EN at the sweep's worst phase and prints the longest time with both switches off over the EN edges beside that of the normal edges.

## Yield of the non-overlap

The non-overlap row judges 8 fixed samples, of which samples 4 and 8 at ss and ss_cold and sample 4 at tt miss in the CI run of commit fde0d1a, and a part is good only if both edges stay in 5 to 25 ps at every corner of its process. `make yield` estimates that from 32 samples a corner (see Use). Before Attempt 6 (commit 9f766b8, the drawn path of Attempt 5) it printed:

| Corner | Edge | Nominal (ps) | Drift (ps) | Mean (ps) | Sigma (ps) | Sigma, 90% bound (ps) | Outside | p out (%) |
|---|---|---|---|---|---|---|---|---|
| tt | rise | 14.90 | 1.90 | 13.79 | 3.97 | 4.77 | 1/32 | 1.57 |
| tt | fall | 15.40 | 2.22 | 16.01 | 3.65 | 4.39 | 1/32 | 0.82 |
| ss | rise | 9.41 | -3.61 | 5.91 | 7.37 | 8.86 | 12/32 | 45.58 |
| ss | fall | 11.75 | -3.17 | 11.67 | 6.09 | 7.32 | 7/32 | 15.08 |
| ss_cold | rise | 12.97 | -0.05 | 9.52 | 8.22 | 9.88 | 8/32 | 32.10 |
| ss_cold | fall | 14.76 | -0.16 | 14.58 | 6.08 | 7.31 | 2/32 | 10.08 |
| ff | rise | 20.45 | 6.90 | 19.48 | 2.92 | 3.51 | 0/32 | 2.94 |
| ff | fall | 18.91 | 5.33 | 18.93 | 2.42 | 2.90 | 0/32 | 0.60 |
Estimated fallout: tt 2.37%, ss 71.79%, ff 3.52%.

The drift column is the nominal part at the corner less its own sweep reading at 27 C and 1.2 V and the same code. At tt the corner is the trim point, so that column shows how far the sweep, read 2.2 ns after each code step, lies under the steady value (doc/failures.rst, Trim steps outlast the search's settling time). Against that offset the ss process drifted by about -5.5 ps at ss and the ff process by +3 to +5 ps at ff. The sample sigma at the ss process is twice what the first 8 samples showed (3.7 to 3.9 ps): samples 9 to 32 spread far more than samples 1 to 8 at every corner, which the design attempts, all judged on samples 1 to 8, never saw.

After Attempt 6, the dac's series path and the EN order (commit ab37993):

| Corner | Edge | Nominal (ps) | Drift (ps) | Mean (ps) | Sigma (ps) | Sigma, 90% bound (ps) | Outside | p out (%) |
|---|---|---|---|---|---|---|---|---|
| tt | rise | 12.07 | 1.23 | 12.33 | 3.70 | 4.45 | 1/32 | 2.40 |
| tt | fall | 12.57 | 1.20 | 12.18 | 3.92 | 4.71 | 1/32 | 3.40 |
| ss | rise | 10.14 | 0.11 | 10.56 | 6.40 | 7.69 | 6/32 | 20.43 |
| ss | fall | 13.26 | 0.83 | 12.75 | 5.95 | 7.15 | 3/32 | 11.60 |
| ss_cold | rise | 12.86 | 2.83 | 13.43 | 6.89 | 8.28 | 6/32 | 15.70 |
| ss_cold | fall | 15.03 | 2.60 | 14.52 | 6.33 | 7.61 | 4/32 | 11.53 |
| ff | rise | 16.83 | 5.84 | 16.97 | 2.83 | 3.40 | 0/32 | 0.23 |
| ff | fall | 14.86 | 4.03 | 14.57 | 2.96 | 3.55 | 0/32 | 0.08 |
Estimated fallout: tt 5.72%, ss 47.54%, ff 0.31%.

Against the sweep's offset at tt (1.2 ps), Attempt 6 brought the drift of the nominal parts to about -1.1 / -0.4 ps at ss, +1.6 / +1.4 ps at ss_cold and +4.6 / +2.8 ps at ff (rise / fall), against about -5.5, -1.9 and +5 ps before. The ss process's fallout fell from 72% to 48% and the ff process's from 3.5% to 0.3%, while tt rose from 2.4% to 5.7%, because the trimmed values now sit near 12 ps at tt rather than 15. Neither the 5% target nor the 3.2 ps sigma budget is met: the sample sigma at the ss process is 6 to 7 ps on each edge (its 90% upper bound 7.2 to 8.3 ps), and with all four means at 15 ps a sigma of 6.4 ps alone would still lose about 39% of that process. The drift budget is met at ss and ss_cold and missed at ff. The trim search cannot take a sample's offset out, since it stops on the flat top of the trim curve whatever the offset (doc/failures.rst, Attempt 4), so what is left is the mismatch of the devices that set the two starved edges, whose share at the slow process was last measured on 8 samples (doc/failures.rst, Attempt 4) and not yet on the 32 that show this spread.

With the release latch of the enable order (make yield on commit 00f87eb, whose circuits are those of dfea476 and of the CI run above):

| Corner | Edge | Nominal (ps) | Drift (ps) | Mean (ps) | Sigma (ps) | Sigma, 90% bound (ps) | Outside | p out (%) |
|---|---|---|---|---|---|---|---|---|
| tt | rise | 12.06 | 1.22 | 12.62 | 4.14 | 4.98 | 1/32 | 3.44 |
| tt | fall | 12.57 | 1.20 | 10.71 | 3.58 | 4.30 | 2/32 | 5.54 |
| ss | rise | 10.14 | 0.11 | 11.31 | 6.61 | 7.95 | 4/32 | 18.93 |
| ss | fall | 13.26 | 0.83 | 10.33 | 5.76 | 6.93 | 6/32 | 18.30 |
| ss_cold | rise | 12.86 | 2.83 | 14.11 | 7.00 | 8.42 | 5/32 | 15.67 |
| ss_cold | fall | 15.03 | 2.60 | 11.49 | 6.16 | 7.41 | 5/32 | 16.02 |
| ff | rise | 16.81 | 5.82 | 16.92 | 3.22 | 3.88 | 1/32 | 0.62 |
| ff | fall | 14.86 | 4.03 | 13.43 | 2.56 | 3.08 | 0/32 | 0.05 |
Estimated fallout: tt 8.79%, ss 53.09%, ff 0.67%.

The nominal parts are the same as at ab37993 within 0.02 ps, since the latch sits ahead of both paths, and every sigma lies within the 90% bound of the other run's. The extraction of the new nol reorders the kit's draws, so these are 32 new parts, whose means sit up to 2.4 ps from the last run's (the falling edge at ss). Two sets of 32 samples of the same two paths thus give 47.5% and 53.1% at the ss process, which is about the spread of the estimate itself.

## Netlists and mismatch draws

The kit's mismatch model draws a threshold and a mobility error that shrink with the square root of a device's area, but a 2 nm length error and a 4 nm width error once for every instance, whatever its size. A device written as one instance with ng fingers therefore gets one length draw, while the drawn device extracts as one device a finger and gets one draw a finger. The kit also gives every instance the outer fringe capacitance of one finger whatever its ng, so one instance of N fingers lacks N - 1 fingers' fringe against the drawn device. The whole-macro rows run on these netlists, which `make layout` writes from the drawn blocks (scripts/merge_fingers.tcl merges the fingers, with `-gates iref,idac` for nol's starving devices alone):

| Block | Netlist | Instances | Length draws a device |
|---|---|---|---|
| rx, d2c | schematic, one instance a device with its ng fingers | 4 and 12 MOS | one |
| dac | Magic's extraction, each branch's unit fingers merged, with their fringe added | 33 MOS, 3 of them shorted dummies | one a branch (the drawn array has one a unit) |
| nol | Magic's extraction, one device a finger, except the four starving devices, whose fingers are merged with their fringe added | 152 MOS | one a finger; the starving devices one each |
| drvp, drvn | Magic's extraction, one device a finger | 33 and 31 MOS | one a finger |
| core | Magic's extraction, each device's fingers merged, with their fringe added | 6 MOS | one (the layout has 8 to 104 fingers a device) |

Each exception was measured before it was made (doc/failures.rst, Attempt 4 and the entries after it). The starving devices' and the DAC's spreads are set by threshold, not length, and one draw a device overstates the small share of the core's final drivers and switches. The merged core reproduces the per-finger extraction: the cw bench at tt on commit 4347a15 (layout/merge_check.toml) gave 6.347 dBm and 73.10% drain efficiency on both, and non-overlaps of 15.53 and 13.92 ps merged against 15.55 and 13.90 ps per finger. The per-finger run took 8 minutes against 3. Before the fringe was added, the merged core read 74.8% at tt (CI run of commit 664c271).

## Model and bitstreams

model/ holds a timed real-number SystemVerilog model of the output stage, one module a file, which scripts/model.tcl compiles and runs in Icarus Verilog. The bitstream places the ramps of the two switch gates: each gate ramps linearly over its edge time, and the gate that turns its switch on waits for the dead time of that edge. Above its threshold each switch conducts g = (vgs - vth) / ((vdd - vth) ron). The switch node with its switched capacitance c_sw is stepped by backward Euler and the series resonator (15 nH, 4.24 ohm and c_res into 50 ohm) by the trapezoidal rule, at a fixed 0.5 ps step, and the model writes the load voltage and the VDDPA current averaged over each output interval. With zero on-resistance, edges and capacitance it is the ideal-switch reference. A missing or garbled parameter file, an unknown or repeated key, or a bitstream holding anything but 0 and 1 stops it with a message and exit status 1 (tests/model.test).

The model bench (benches/model.tcl) finds the parameters at the corner it runs at, in one ngspice run of its own: the on-resistance of each extracted switch at full and at 80% gate drive gives ron and vth, a ramp at SW with both switches off gives c_sw, the kit's cap_cmim gives c_res, and the switch gates of the whole macro on transistors at code 8 on the CW pattern, in the same run, give the four edge times and the two dead times. It then runs the model on the CW pattern and on bitstreams at 0, 6 and 12 dB back-off and the ideal switches on the same bitstreams. As it simulates the whole macro, its cell list names all seven blocks. `make dsm`, which runs no whole macro, takes the edges from a gate path of its own (the DAC through nol, drvp and drvn into the extracted core, driven from a CMOS source). It prints pout_error_db (model against transistors, CW), gain_error_db (the gain change from 12 to 0 dB back-off of the model less that of the ideal switches) and ampm_deg (the carrier phase at 12 dB against 0 dB back-off), and writes the model's spectrum at 12 dB back-off for the datasheet.

scripts/dsm.tcl is the bitstream generator: a second-order bandpass error-feedback modulator with NTF 1 + z^-2, whose zeros sit at fs/4, STF 1 and a 1-bit quantiser, with a dither of +-0.02 from a seeded generator. The carrier falls on bin N/4 - 3 of an N-bit record, 897.4 MHz for 4096 bits, so that every record holds whole periods. The highest stable amplitude, 1.005 of the output levels, was found by dsm::find_max_amplitude: amplitudes from 0.9 upward in steps of 0.0025, four seeds of 65536 bits each, stable while the quantiser input stays within 2.04 and the carrier tracks the input within 0.01 dB. It first failed at 1.0075. Back-off of 0, 6 or 12 dB is taken from that amplitude, and any other back-off is refused. tests/dsm.test checks the notch of the noise transfer at fs/4, the carrier amplitude against the input, bits of only 0 and 1, the same stream for the same seed, and the refusal. The command line is `tclsh scripts/dsm.tcl -backoff 6 -count 4224 -seed 1 -out FILE`.

The planted fault tests/faults/drvn_pulldown_width.patch writes and draws the pull-down of drvn's last stage as one 5 um finger in place of three of 16.67 um, in the schematic and the layout alike, and rebuilds drvn's extraction. In the CI run above, signoff's faults check applied it to a copy and the pulse_width row caught it: the isolated low pulse at SW was 153.8 ps at ss, and 4 of 16 values lay outside 222 to 334 ps. The other planted fault, tests/faults/nol_steering_drain.patch, which the schematic and nol's layout also carry alike, was caught by function_typ with 105 bit errors at tt.

## Use

```
make typ                # whole macro on transistors at tt, code 8, preamble then 1100
make test               # Tcl tests, make layout, signoff run on every configuration in signoff/, then make datasheet
make trim CORNER=ss     # trim search over the 8 mismatch samples of a process corner at 27 C and 1.2 V
make dsm BACKOFF=6      # a 6 dB back-off bitstream through the model at tt (CORNER= picks another corner)
make datasheet          # doc/datasheet.md and doc/plots from the last signoff runs
make yield              # cw at four corners over 32 samples, each process's estimated fallout (outside CI)
make rating             # device stress at ff over the supply, written to doc/rating.md (outside CI)
make en-phase           # EN falling 0 to 60 ps after a rising d edge at ff and ss_cold (outside CI)
```

`make trim` prints, for each sample, the code the search stopped at, both non-overlaps, the drain efficiency and its gap to the best code of the full sweep, then the worst of each. It runs the cw bench's own search and stops after it. `make dsm` prints the model's parameters at that corner, the carrier power, the signal-to-noise ratio over 20.2 MHz about the carrier, and the gain and phase against 0 dB back-off. In the clone of commit 73235f8 that CI ran, `make dsm BACKOFF=6` gave -2.825 dBm, 49.52 dB, -6.031 dB and 0.033 deg at tt, and `make trim CORNER=ss` stopped at codes 2 and 3 with non-overlaps of 7.60 to 23.81 ps, drain efficiencies of 75.20 to 76.95% and gaps of 0.777 to 1.124 points. `make model` runs the model bench at one corner.

`make cw`, `make pulse`, `make enable` and `make start` run one whole-macro bench at one corner (`CORNER=ss`, for example), over the 8 mismatch samples too where a row asks for them, and `make stimulus` rewrites the generated input files under benches/stimulus. `make layout` draws and extracts every drawn block under build/ (the whole-macro benches need it, and `make test` runs it first; `make core`, `make nol`, `make dac`, `make drvp` and `make drvn` do one block each), and `make crossings` runs the block benches at the crossings of doc/crossings.rst, outside CI.

`make yield` runs the cw bench at the four corners over 32 fixed-seed samples (about 330 CPU-minutes, `YIELD_JOBS=8` by default) and prints, for each corner and edge, the nominal part, its drift from the same part's sweep at 27 C and 1.2 V, the mean, the sample sigma with its 90% upper confidence bound, and the share outside 5 to 25 ps under a normal approximation. Each process's fallout is then estimated as 1 - product(1 - p) over its corners and both edges (tt alone, ss with ss_cold, ff alone). `make rating` runs typ, pulse, cw and enable at the ff process and -40 C over a sweep of the supplies, together and apart (`--at vddpa=` moves VDDPA alone through the benches' vddpa parameter), and writes the table of the worst terminal-pair voltage and the largest supply where every stress row holds to doc/rating.md, which the datasheet includes. `make en-phase` places the EN falling edge 0 to 60 ps after a rising d edge in 5 ps steps at ff and ss_cold, codes 8 and 15, and prints the longest time with both switches off and the stress for each phase.

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice 45, Magic 8.3, Icarus Verilog 13, Tcl 8.6 and the IHP SG13G2 PDK under `PDK_ROOT`. `.ci/run` installs Tcl, tcllib (for the datasheet's JSON) and gnuplot-nox (for its plots) from Debian's packages when they are missing, and stops if any of the others is not on the machine. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending, which CI prints. `make test` stops on SIGNOFF FAIL or SIGNOFF ERROR.

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | in | bitstream, 300 mV p-p differential at the pins (600 mV p-p open circuit from 50 ohm on each pin), 0.8 V common mode; INP above INN is a 1 and drives SW high |
| EN | in | high enables; low powers the receiver and bias outputs down and holds SW low |
| TRIM[3:0] | in | non-overlap trim code; 0 gives the least non-overlap, 8 is the untrimmed default |
| IBIAS | in | 10 uA drawn out of the pin whenever VDD is up; below about 6 uA (ff, -40 C) the start-up aid has no off state and biases the mirrors in bursts |
| SW | out | switch node, to the series resonator |
| VDDPA, VSSPA | supply | output switches only; drain efficiency counts VDDPA alone |
| VDD, VSS | supply | everything else, final drivers included |

## Layout of the project

| Folder | Contents |
|---|---|
| circuits | one block a file, hand-written SPICE |
| benches | plain ngspice decks, the Tcl command benches cw and model, Tcl post-processing, the shared bench fixture and generated inputs |
| model | the real-number SystemVerilog model of the output stage, one module a file |
| scripts | measure.tcl (DFT, crossings, widths, bit comparison, valid time, non-overlap, device stress, shoot-through), stimulus.tcl (input generator), dsm.tcl and spectrum.tcl (bitstream generator and its spectra), model.tcl (runs the model), bench.tcl (shared ngspice session of the Tcl benches), trim_table.tcl, datasheet.tcl, merge_fingers.tcl, crossings.tcl, yield.tcl (make yield's estimate) and rating.tcl (make rating's table) |
| tests | tcltest cases of the measurement code, the bitstream generator and the model; inputs written by the project are in tests/cases, planted faults in tests/faults |
| signoff | the configurations (wavbolt.toml for the whole macro, core.toml, nol.toml, dac.toml and drivers.toml for the drawn blocks alone), the locked limits and the list of open items |
| layout | the Magic scripts of the drawn blocks (core.tcl, nol.tcl, dac.tcl, drvp.tcl and drvn.tcl, with draw.tcl and chain.tcl shared), the extraction configuration of the merged blocks, the picture scripts and layout/merge_check.toml, which runs the cw and output benches on the merged or the per-finger core outside CI |
| doc | the datasheet (doc/datasheet.md and doc/plots, generated by `make datasheet`), design review table, design failure notes and the layout pictures |

## Core layout

The core (final drivers and switches) is drawn by layout/core.tcl with the kit's Magic device generators, and `make core` writes build/gds/core.gds and its extraction. Every device is a row of 5 um fingers in its own guard ring. The switches sit on either side of the SW band, each with its gate bar facing the band, and the two final drivers are mirrored about the band so that both outputs reach their gates over the same path. The N switch lies under Magic's isolated-substrate layer so that its VSSPA body stays apart from the drivers' VSS in extraction. On silicon the two grounds are still joined through the substrate.

![core layout](doc/core_layout.png)

`signoff run signoff/core.toml` ended SIGNOFF PASS on commit aad4b7a:

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| P switch on-resistance, at most 8 ohm | 3.97 | 5.86 | 5.09 | 2.62 |
| N switch on-resistance, at most 8 ohm | 3.89 | 5.80 | 4.64 | 3.09 |

The core takes 3672 um2 and its wiring adds 753 fF, mostly between the source and drain strips of the switches and drivers. The whole-macro benches simulate the extracted core with the fingers of each device merged into one instance (scripts/merge_fingers.tcl), since one device a finger makes each cw run about 2.7 times longer. The merge adds to each device the outer fringe capacitance of its other fingers, which the kit's model leaves out of a multi-finger instance, so the merged netlist gives the per-finger figures (see Netlists and mismatch draws). With the fringe the switch gate edges at ss take 46 to 67 ps, over the 45 ps budget, and the switched capacitance at tt is about 0.92 pF against 0.7 pF, while every row that they feed is met (doc/failures.rst, Merged fingers without their fringe capacitance). On the design as it stood when the core was first drawn (the README of commit 34cb94f), cw at tt gave 6.33 dBm and 74.2% on the extracted core against 6.34 dBm and 77.6% on the schematic; that comparison has not been run again since.

## Timing path layout

nol, dac, drvp and drvn are drawn by their own Magic scripts in layout/ with the kit's device generators, and each block is signed off alone by its own configuration of kind analog, with DRC, LVS, extraction and one row from a short bench at the four corners. The whole-macro benches simulate their extractions (see Netlists and mismatch draws).

| Block | Script | Configuration and bench | Row | Area |
|---|---|---|---|---|
| nol | layout/nol.tcl | signoff/nol.toml, benches/nol.sp | P-against-N turn-on path at code 8 to the reader cells of sp and sn, at most 8 ps; drift of the output non-overlap at code 8 from 27 C and 1.2 V to the corner, each edge, at most 1.5 ps | 9132 um2 |
| dac | layout/dac.tcl | signoff/dac.toml, benches/dac.sp | idac over iref at code 8 within 5% of 170/32; each bit's step over bit 0's within 5% of 2, 4 and 8 | 5907 um2 |
| drvp, drvn | layout/drvp.tcl, layout/drvn.tcl (layout/chain.tcl shared) | signoff/drivers.toml, benches/drivers.sp | drvp's rising against drvn's falling output delay, at most 8 ps | 1227 um2 each |

nol places its P path above the VSS rail and the N path as its mirror image below, slot for slot. The four starving devices sit around the two bias diodes on the axis, each diode beside one of the devices it feeds and across the rail from the other, and the forcing devices and their dummies take the same slots on both paths. Each net has its own Metal4 track, and the bias capacitors sit at the ends of the iref and idac tracks. The enable logic and the data gate sit at the right end, and the gated d runs back to both first stages on Metal5 just above the VSS rail, where it couples to neither path.

The dac's mirror is an array of 0.3 um x 0.3 um unit pairs in four rows of 44, in common-centroid order, so that the centroid of every branch lands on the array's centre (the base, 9 pairs, sits 0.08 um off). Every row ends in dummies, and the IBIAS diode sits in a short row in the middle with the receiver tails on either side. The trim switches and the base branch's copy of a bit switch share one row with the same wiring for every finger, and the reference branch's copy has its own row beside its EN switch. The start-up aid's devices sit at the right end of the two pin-buffer bands, next to the spines, which keeps its weakly driven detector node at 16 fF of wiring.

drvp and drvn share one floorplan, mirrored about their VSS rail as the core's final drivers are. Every stage's gate bar and output bar lie in one band at the same distance from the axis, and each out port sits at the mirrored place on the edge that faces the core.

![nol layout](doc/nol_layout.png)

![dac layout](doc/dac_layout.png)

![drvp and drvn layout](doc/drivers_layout.png)

The block rows from the clean-clone CI run of commit fde0d1a:

| Configuration | Row | tt | ss | ss_cold | ff | Verdict |
|---|---|---|---|---|---|---|
| nol | P-against-N turn-on path to the reader cells, at most 8 ps | 0.64 | 5.25 | 6.23 | 7.96 | SIGNOFF OPEN, the drift row on the open list |
| nol | drift of the output non-overlap at code 8, rise and fall, at most 1.5 ps | 0, 0 | 0.96, 1.99 | 0.74, 1.15 | 5.93, 2.48 | missed at ss and ff |
| dac | idac over iref at code 8 against 170/32, at most 5% | 0.34 | 2.25 | 0.44 | 0.03 | SIGNOFF OPEN, the bit weights on the open list |
| dac | bit weights against 2, 4 and 8, at most 5% | 24.1 to 98.9 | 19.5 to 97.6 | 22.0 to 98.2 | 25.1 to 99.3 | missed at every corner |
| drivers | drvp's rising against drvn's falling output delay, at most 8 ps | 2.65 | 7.81 | 7.24 | 3.19 | SIGNOFF PASS |

DRC, LVS and extraction pass for every drawn block. nol's turn-on skew is taken to the reader cells of sp and sn (the first stage of drvp and drvn, nol's reader cell), where both paths have passed one starved edge, one plain pull-up and a reader of each. At sp and sn themselves the P path has read its starved edge and the N path only its plain one, which at ss is about 30 ps slower to read, and that figure is still printed (turn_on_skew_outputs_ps, 14.5, 33.0, 36.4 and 1.19 ps at tt, ss, ss_cold and ff; doc/failures.rst, nol's turn-on skew row measured at the reader cells). The drift row holds nol alone at code 8, where each idac stage carries 4 mA and is switch-limited, and misses at ff by 4.4 ps on the rising edge (doc/failures.rst, nol's drift row at code 8). The nol row's skew grew by up to 2.6 ps with the latch clock's loads on the data delay line (doc/failures.rst, Release latch never opening with a CW stream running), and at ff from 7.38 to 7.96 ps with the sp and sn forcing moved to rc1b, whose cause was not traced. The dac's ratio and bit weights are DC figures, the same on the schematic and the extraction; the bits are 15, 60, 76 and 152 units, not binary (doc/failures.rst, Binary trim weights). signoff's extraction figures are 793 fF for nol, 1480 fF for the dac and 186 and 177 fF for drvp and drvn, counting for nol and the dac the fringe capacitors that the finger merge adds. IBIAS carries 436 fF in the drawn dac of commit bec8e8c, 120 fF of it wiring and 7 fF of it the start-up aid's devices (a scratch AC run of the extracted dac alone at 1 GHz, tt, code 2, its outputs held at 0.55 to 0.6 V), against the 0.6 pF budget; the budget's condition, that a code step settles within the trim search's time per code, does not hold (doc/failures.rst, Trim steps outlast the search's settling time, and the open item trim_settling). The planted layout fault tests/faults/dac_unit_open.patch leaves the drain of one bit-3 unit pair unconnected, and LVS in signoff/dac.toml catches it.

