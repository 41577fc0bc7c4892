# wavbolt

wavbolt is a voltage-mode class-D output macro for IHP SG13G2. It takes a 1-bit bandpass delta-sigma bitstream at 3.6 Gb/s on a 100 ohm differential input and switches an sg13_lv class-D stage whose switch node SW drives an external series resonator (15 nH at Q = 20, 2.08 pF) into 50 ohm. The carrier sits at fs/4 = 900 MHz. The macro runs from one supply of 1.08 to 1.32 V over -40 to 105 C.

The NMOS and PMOS switches get separate gate paths (dual-input drive). In each path both edges pass a current-starved inverter of the same cell, read by the same plain inverter. The edge that turns a switch on is starved by a fixed reference current and the edge that turns it off by the current of a 4-bit trim DAC, both mirrored from one diode. The non-overlap between the switch gates therefore follows C V (1/I_ref - 1/I_dac), and the trim code on the TRIM pins sets it without shortening short pulses. Each starving device is a long-channel mirror whose current is steered to the supply while its stage is idle, so its tail node never dumps charge into the starved node. The trim curve is steep through the overlap and flat on top, because the series switch limits the current at high codes. The code is chosen once for each part at 27 C and 1.2 V, by the supply-current search described in the cw bench.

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
| dac | circuits/dac.spice | PMOS diode on IBIAS, reference branch of 32 units, trim branch of 18 units plus 15, 30, 60 and 120 units, receiver bias; EN gates the outputs |
| nol | circuits/nol.spice | P and N paths of starved, plain, plain, starved inverters whose starving currents are steered, not switched; enable forcing and sequencing |
| drvp, drvn | circuits/drvp.spice, circuits/drvn.spice | four-stage tapered chains, the first stage the same reader cell as in nol |
| core | circuits/core.spice | final drivers, 520 um PMOS and 165 um NMOS switches |
| wavbolt | circuits/wavbolt.spice | top level with estimated wire loads |
| resonator | circuits/resonator.spice | lumped 15 nH, 4.24 ohm and a 2.08 pF cap_cmim, outside the macro |

## Results

The figures below come from `signoff sim` runs of commit 9241fd8 (the benches cw, pulse, typ and enable at all four corners, cw over the 8 fixed-seed mismatch samples as well). The core (final drivers and switches) is drawn and extracted, and the whole-macro benches simulate its extraction with each device's fingers merged back into one instance. Every other block is on the schematic (transistor netlists with junction areas and estimated wire loads). Rows with 8 samples give the range over the samples at each corner. The corners are tt (1.2 V, 27 C), ss (1.08 V, 105 C), ss_cold (1.08 V, -40 C) and ff (1.32 V, -40 C). The trim runs at 27 C and 1.2 V for each process corner, so ss and ss_cold share their trimmed codes.

| Row | Limit | tt | ss | ss_cold | ff | Status |
|---|---|---|---|---|---|---|
| function_typ, bit errors (typ) | 0 at tt | 0 | | | | met |
| function, bit errors (typ) | 0 | 0 | 0 | 0 | 0 | met |
| latency, input to SW (typ, printed) | 0 to 1.5 ns window | 493 ps | 713 ps | 707 ps | 370 ps | |
| pout, output power (cw), extracted | at least 4 dBm | 6.34 | 5.08 | 5.22 | 7.21 | met |
| drain_efficiency (cw), extracted | at least 55% | 74.8 | 74.8 | 76.4 | 74.0 | met |
| nonoverlap after trim, 8 samples (cw), extracted | 5 to 25 ps | 8.7 to 21.4 | 7.5 to 25.9 | 9.0 to 27.8 | 9.6 to 21.3 | open (5 of 64 values over 25 ps) |
| nonoverlap after trim, nominal (cw), extracted | 5 to 25 ps | 14.9, 15.6 | 16.3, 18.2 | 17.5, 19.4 | 14.4, 14.6 | |
| trim_efficiency, 8 samples (cw), extracted | at most 1 point | 0.59 to 0.99 | 0.78 to 1.12 | 0.78 to 1.12 | 0.03 to 0.56 | open (4 ss-process samples over 1) |
| trimmed code, 8 samples (cw) | | 2 | 2 or 3 | 2 or 3 | 2 | |
| pulse_width, high and low, codes 0 and 15 (pulse), extracted | 222 to 334 ps | 268 to 282 | 255 to 272 | 259 to 273 | 272 to 281 | met |
| supply_power (cw) | at most 22 mW at tt | 17.7 | | | | met |
| enable_time (enable) | at most 20 ns | 3.30 | 3.30 | 3.30 | 2.18 | met |
| model_agreement, model_gain_change | 0.5 dB, 1 dB | | | | | not built |
| enable_shoot_through, project row (enable) | at most 30 mA | 24.0 | 14.1 | 15.4 | 37.7 | open at ff |
| enable peak VDDPA current (enable, printed) | | 42.0 | 23.1 | 24.6 | 71.2 | |
| nonoverlap_untrimmed, code 8, 8 samples (cw) | 5 to 25 ps | 13.8 to 26.7 | 12.7 to 30.2 | 13.9 to 32.1 | 15.0 to 26.4 | stretch, reported |
| drain_efficiency_typ | at least 70% | 74.8 | | | | met (stretch) |
| h3_dbc, third harmonic (cw, printed) | | -21.5 dBc | -21.4 | -21.5 | -21.5 | |

The whole macro works at every corner: the typ bench counts no bit errors, the isolated one-bit pulses at SW stay between 222 and 334 ps at codes 0 and 15, and output power and drain efficiency hold with the drawn core. The non-overlap and trim rows are still open. Trimming puts the nominal part at 14 to 19 ps at every corner, but over the mismatch samples 5 of the 64 trimmed edges at ss and ss_cold lie above 25 ps (27.8 ps at most), and 4 samples of the ss process stop at code 2 with 1.0 to 1.1 points less efficiency than code 15. Three recorded attempts at each are in doc/failures.rst, with the measured contributors, and doc/design_review.rst maps each review finding to its run. The enable figure at ff counts the charging of the switch node's capacitance to VDDPA as current through both switches, which doc/failures.rst shows from the waveforms.

CPU time, measured on this machine with one ngspice thread a run: one cw run at tt took 392 s of wall time while ten runs shared 8 cores, and the whole of `.ci/run` on a clean clone of commit d7ca5ac (tcltest, `make core`, then `signoff run` on signoff/core.toml and signoff/wavbolt.toml) took 240 CPU-minutes, 35 minutes on 8 cores, a little over the 30 minutes that CI aims at. The cw bench at four corners over 8 samples is most of it. That run printed the same figures as the table above. Its last lines were SIGNOFF PASS for the core and SIGNOFF OPEN for wavbolt: every failed item of wavbolt is on the open list, signoff/pending, so nothing is signed off yet.

## Use

```
make typ     # whole macro on transistors at tt, code 8, preamble then 1100
make test    # Tcl tests, make core, then signoff run on every configuration in signoff/
```

`make cw`, `make pulse` and `make enable` run one whole-macro bench at one corner (`CORNER=ss`, for example), over the 8 mismatch samples too where a row asks for them, and `make stimulus` rewrites the generated input files under benches/stimulus. `make core` draws and extracts the core under build/ (the whole-macro benches need it, and `make test` runs it first), and `make crossings` runs the block benches at the crossings of doc/crossings.rst, outside CI.

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice 45, Tcl 8.6 and the IHP SG13G2 PDK under `PDK_ROOT`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending, which CI prints. `make test` stops on SIGNOFF FAIL or SIGNOFF ERROR.

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | in | bitstream, 300 mV p-p differential at 0.8 V common mode; INP above INN is a 1 and drives SW high |
| EN | in | high enables; low powers the receiver and bias outputs down and holds SW low |
| TRIM[3:0] | in | non-overlap trim code; 0 gives the least non-overlap, 8 is the untrimmed default |
| IBIAS | in | 10 uA drawn out of the pin |
| SW | out | switch node, to the series resonator |
| VDDPA, VSSPA | supply | output switches only; drain efficiency counts VDDPA alone |
| VDD, VSS | supply | everything else, final drivers included |

## Layout of the project

| Folder | Contents |
|---|---|
| circuits | one block a file, hand-written SPICE |
| benches | plain ngspice decks, the Tcl command bench cw, Tcl post-processing, the shared bench fixture and generated inputs |
| scripts | measure.tcl (DFT, crossings, widths, bit comparison, valid time, non-overlap) and stimulus.tcl (input generator) |
| tests | tcltest cases of the measurement code; inputs written by the project are in tests/cases |
| signoff | the configuration, the locked limits and the list of open items |
| layout | the core's Magic script, its extraction configuration and the picture script |
| doc | design review table, design failure notes and the core layout picture |

## Core layout

The core (final drivers and switches) is drawn by layout/core.tcl with the kit's Magic device generators, and `make core` writes build/gds/core.gds and its extraction. Every device is a row of 5 um fingers in its own guard ring. The switches sit on either side of the SW band, each with its gate bar facing the band, and the two final drivers are mirrored about the band so that both outputs reach their gates over the same path. The N switch lies under Magic's isolated-substrate layer so that its VSSPA body stays apart from the drivers' VSS in extraction. On silicon the two grounds are still joined through the substrate.

![core layout](doc/core_layout.png)

`signoff run signoff/core.toml` ended SIGNOFF PASS on commit aad4b7a:

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| P switch on-resistance, at most 8 ohm | 3.97 | 5.86 | 5.09 | 2.62 |
| N switch on-resistance, at most 8 ohm | 3.89 | 5.80 | 4.64 | 3.09 |

The core takes 3672 um2 and its wiring adds 753 fF, mostly between the source and drain strips of the switches and drivers. The whole-macro benches simulate the extracted core with the fingers of each device merged (scripts/merge_fingers.tcl), since Magic's one device a finger made the cw bench run past its time limit. The merge is not neutral: the kit's model gives 104 one-finger devices about 26% more off-state drain and gate charge than one 104-finger device of the same areas, and the output bench gave 74.5% drain efficiency on the merged netlist against 72.9% on the per-finger one. At tt the cw bench gives 6.33 dBm and 74.2% drain efficiency on the extracted core, against 6.34 dBm and 77.6% on the schematic.
