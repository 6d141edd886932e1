# Loop gain broken at the OTA input gates, and the WRITE deck's missing output switch

The writeloop and follower decks break their loops between the OTA and rectifier instances
with 1 GH and 1 F. A drawn pdh is one flat netlist with no such place, so
`benches/loopgain.py` (benches writeloop and follower) copies pdh from
`$SIGNOFF_NETLIST` and moves only the gates of the OTA input devices onto a new port: those
on hold for the WRITE loop, those on inn for the READ follower. Every other terminal, wire
and capacitor stays on hold or inn. In the schematic the OTA instance's input port moves,
which reaches only those gates. Either way the moved devices must be the schematic's OTA
input devices (model, length, total width within 1 %, at least as many, since an extraction
may split fingers); anything else stops the bench.

The first-cut decks (benches/writeloop.sp and benches/follower.sp) were kept until the
command benches had been compared with them, and then removed. On the schematic of the first
cut the follower gave the deck's figures exactly (tt, ss_cold, ff_hot). The
WRITE loop gives 0.3 to 1.2 degrees less, because pdh holds outsel and the old writeloop
deck left it out: the cell's open output switch loads out with its junctions and overlaps.
With outsel left out of a scratch pdh the command bench gives the deck's figures to the
fourth decimal, and the deck with the open outsel and the adc added gives the command
bench's, so the difference is that load, not the break.

| WRITE loop margin | tt | ss_cold | ff_hot |
|---|---|---|---|
| writeloop deck, 25 uA | 41.89 deg | no 25 uA point | 44.82 deg |
| command bench, 25 uA | 40.91 deg | no 25 uA point | 43.60 deg |
| writeloop deck, 2.5 uA | 53.19 deg | 56.92 deg | 47.45 deg |
| command bench, 2.5 uA | 52.83 deg | 56.57 deg | 47.12 deg |

(first cut; the WRITE-loop note has the redesign)

After the WRITE-loop redesign the writeloop deck also loaded out with the open output switch,
and the two gave the same figures within 0.06 degrees at tt, ss_cold and ff_hot at all four
M1 currents (25 uA: 62.62 against 62.57 degrees at tt; 59.68 against 59.65 at ss_cold;
56.48 against 56.43 at ff_hot), and the follower within 0.01 degrees into 3 pF and
0.14 degrees with its output open (signoff sim on the schematic, before the decks were
removed). The follower command bench prints the open-output margin as
open_phase_margin_deg, which no row judges.
