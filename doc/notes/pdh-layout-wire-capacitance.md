# pdh layout: wire capacitance of the channel drawing

The first drawing of pdh was clean in both decks and matched its schematic, but it stood
105 by 256 um (the `pdh:` line of build/layout/pdh.log gave it in Magic's internal units
of 5 nm, 20992 x 51096; it now gives um), and every net with terminals in more than one row ran on a met3 channel
track from its stubs to a met4 trunk at the right edge of the cell, beside other tracks at
0.7 um pitch. Capacitance extracted by `signoff extract signoff/pdh.toml pdh`: out 173 fF,
hold 193, inn 129, xota_st 85, each folded-cascode node 65 to 78, xrect_m1s 46, xrect_gate
41, with 14 fF from out to inn and 18 fF from out to xota_ro. The WRITE loop's phase
margin at tt fell to 16, 14, 23 and 8 deg (25 uA, 2.5 uA, 0.25 uA, 30 nA; `signoff sim
signoff/ullpeak.toml writeloop --corner tt`).

Cause: the tracks, not the devices. Trunks at the right edge made every track as long as
the cell was wide; a channel took one track per net, so channels, and with them every
trunk, were tall; the rows mixed blocks, so a net such as M1's source ran from the
replica row to the resistor row and the capacitor row; and signal tracks ran side by side
at minimum spacing.

Fix (layout/pdh.tcl):

- Each trunk stands at the median of its net's stubs, so a track reaches only from its
  stubs to the trunk; two signal trunks keep 3 um apart where they run side by side, and
  none crosses a MIM (XCW and XCS now stand among transistors).
- The script plans in two passes: the rows once in a scratch cell to learn where every
  terminal stands, then the cell. Tracks that do not overlap share a lane, so a channel
  is as tall as its busiest point, and two signal tracks are never neighbours over a
  common stretch (supplies, bias lines and the slow logic may be; the READ/WRITE and
  gate controls count as signals).
- Rows follow the signal: the folded cascode stands between the two quads (top sources
  and PMOS cascodes just above the NMOS quad, mirror and NMOS cascodes with the second
  stage and READ switches just below the PMOS quad); the nulling chain lies in chain
  order with XCW beside it, above the PMOS quad and next to the rows that take the
  output's other loads; XRR sits by the READ capacitors; M1's source resistor and lead
  capacitor sit in the row below M1.
- out and st, the second stage's output and input, keep their trunks 6 um apart and their
  tracks three lanes apart: a capacitance between them adds to the Miller capacitor
  ahead of its nulling resistor, and each fF of it cost about 1 deg at 25 uA.

Extracted after the fix: out 55 fF, hold 194, inn 45, xota_st 35, folded nodes 13 to 21,
xrect_m1s 10, xrect_gate 12, xota_zw 14, xota_zm 6, xota_ro 18; out to inn 2.8, to
xota_ro 6.4, to xota_zm 0.2, to pdd_out 4.2. The cell is 66.5 by 239.9 um, clean in both
decks, and LVS matches. writeloop at tt: 45, 44, 39 and 15 deg. With every extracted
wire capacitor removed (the bench's decks rerun by hand), the 30 nA point still gives
17 deg, so wiring does not set it.

What is left is mostly inside the devices and the MIMs: XCW's bottom plate is xota_st,
so its plate-to-substrate and plate-to-plate fringe (about 8 fF to xota_zw) stay on st;
the READ and output switches' interleaved stripes couple out to xota_ro and pdd_out; and
hold's 179 fF to vss is mostly the fringe of the two C_H units and its shields.
