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

Output stage (drvp, drvn, core)
-------------------------------

Switch gate edges of 88 to 140 ps with two-stage drivers
   Cause: the reader and one 8u/16u stage cannot feed a final driver large
   enough for a 520 um PMOS switch. At ss the P gate edges stayed above
   115 ps for every final driver from 40u/100u to 90u/220u, and the whole
   macro's latency reached 597 ps at tt (typ bench), against 600 ps at every
   corner.
   Fix: two more taper stages in each driver chain.

P and N chain delays drifting apart at ss
   Cause: the P gate's turn-on plateau coincides with SW rising while the N
   switch is still partly on, so the P delay depends on the N timing. With a
   24 um NMOS in the N final driver the rising-edge skew moved from 2.5 ps at
   tt to 5.9 ps at ss.
   Fix: the N final driver's NMOS reduced to 22 um.

Benches
-------

Negative delays in the output bench
   Cause: edge searches started 7.5 ps after an input edge, so they caught the
   next edge a period later.
   Fix: the searches start 80 ps earlier, where no node is switching.

typ bench sampling past the end of the run
   Cause: the last bits were sampled at their input time plus the latency,
   which lay after the 30.3 ns stop.
   Fix: the run stops at 31 ns, leaving room for a 600 ps latency.
