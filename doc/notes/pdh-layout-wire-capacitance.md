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
  none crosses a MIM (XCW stands among transistors).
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
  capacitor sit in the row below M1 (the phase lead capacitor XCS has since left the
  circuit).
- out and st, the second stage's output and input, keep their trunks 6 um apart and their
  tracks three lanes apart: a capacitance between them adds to the Miller capacitor
  ahead of its nulling resistor, and with the nulling zero on st each fF of it cost
  about 1 deg at 25 uA.

Extracted after the fix, with the circuit of the WRITE loop's hold-capacitor zero (XRH
and XCHP, nulling resistors at l=10 and 40, no XCS): out 54 fF, inn 43, xota_st 34,
folded nodes 13 to 21, xrect_m1s 7, xrect_gate 12, xota_zw 13, xota_zm 6, xota_ro 18;
hold 135 and xrect_hc 119, each mostly its MIM's fringe and its shields; out to inn 2.4,
to xota_ro 6.4, to xota_zm 0.03, to pdd_out 4.0; hold to inn 1.2. The cell is 80.5 by
240.9 um, clean in both decks, and LVS matches. writeloop at tt: 67, 75, 34 and 11 deg;
with every extracted wire capacitor removed (the bench's decks rerun by hand) 81, 89, 39
and 12: at 0.25 uA and 30 nA the wiring costs 5 and 1 deg, the rest is the circuit's. hc, the hold capacitors'
plate behind XRH, gets its own shielded trunk like hold; every shield trunk is tied to
the vss tracks it crosses, since one that met no rail was left floating.

What is left is mostly inside the devices and the MIMs: XCW's bottom plate is xota_st,
so its plate-to-substrate and plate-to-plate fringe (about 8 fF to xota_zw) stay on st;
the READ and output switches' interleaved stripes couple out to xota_ro and pdd_out; and
the hold nodes' capacitance to vss is mostly the fringe of the MIM units and the shields.
