<!-- Written by make rating (scripts/rating.tcl) on commit 9496aa4; do not edit. -->
Device stress at the ff process and -40 C, worst device of each bench (limit 1.6 V)

VDD = VDDPA

| VDD (V) | VDDPA (V) | typ (V) | pulse (V) | cw (V) | enable (V) |
|---|---|---|---|---|---|
| 1.24 | 1.24 | 1.510 xsn | 1.539 xsn | 1.497 xsn | 1.595 xsn |
| 1.28 | 1.28 | 1.558 xsn | 1.587 xsn | 1.546 xsn | 1.647 xsn |
| 1.3 | 1.3 | 1.581 xsn | 1.610 xsn | 1.571 xsn | 1.672 xsn |
| 1.32 | 1.32 | 1.604 xsn | 1.633 xsn | 1.595 xsn | 1.697 xsn |

Largest swept VDD at which every stress row holds (1.6 V): 1.24 V
  typ alone: 1.3 V
  pulse alone: 1.28 V
  cw alone: 1.32 V
  enable alone: 1.24 V

VDDPA moved, VDD at 1.32 V

| VDD (V) | VDDPA (V) | typ (V) | pulse (V) | cw (V) | enable (V) |
|---|---|---|---|---|---|
| 1.32 | 1.26 | 1.565 xsn | 1.597 xsn | 1.558 xsn | 1.668 xsn |
| 1.32 | 1.32 | 1.604 xsn | 1.633 xsn | 1.595 xsn | 1.697 xsn |

No swept supply holds every stress row at 1.6 V.
  typ alone: 1.26 V
  pulse alone: 1.26 V
  cw alone: 1.32 V
  enable alone: none

VDD moved, VDDPA at 1.32 V

| VDD (V) | VDDPA (V) | typ (V) | pulse (V) | cw (V) | enable (V) |
|---|---|---|---|---|---|
| 1.26 | 1.32 | 1.571 xsn | 1.597 xsn | 1.556 xsn | 1.649 xsp |
| 1.32 | 1.32 | 1.604 xsn | 1.633 xsn | 1.595 xsn | 1.697 xsn |

No swept supply holds every stress row at 1.6 V.
  typ alone: 1.26 V
  pulse alone: 1.26 V
  cw alone: 1.32 V
  enable alone: none
