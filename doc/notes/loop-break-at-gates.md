# Loop gain broken at the OTA input gates, and the WRITE deck's missing output switch

The writeloop and follower decks break their loops between the OTA and rectifier instances
with 1 GH and 1 F. A drawn pdh is one flat netlist with no such place, so
`benches/loopgain.py` (benches writeloop_cmd and follower_cmd) copies pdh from
`$SIGNOFF_NETLIST` and moves only the gates of the OTA input devices onto a new port: those
on hold for the WRITE loop, those on inn for the READ follower. Every other terminal, wire
and capacitor stays on hold or inn. In the schematic the OTA instance's input port moves,
which reaches only those gates. Either way the moved devices must be the schematic's OTA
input devices (model, length, total width within 1 %, at least as many, since an extraction
may split fingers); anything else stops the bench.

On the schematic the follower gives the deck's figures exactly (tt, ss_cold, ff_hot). The
WRITE loop gives 0.3 to 1.2 degrees less, because pdh holds outsel and the old writeloop
deck left it out: the cell's open output switch loads out with its junctions and overlaps.
With outsel left out of a scratch pdh the command bench gives the deck's figures to the
fourth decimal, and the deck with the open outsel and the adc added gives the command
bench's, so the difference is that load, not the break.

| WRITE loop margin | tt | ss_cold | ff_hot |
|---|---|---|---|
| writeloop deck, 25 uA | 41.89 deg | no 25 uA point | 44.82 deg |
| writeloop_cmd, 25 uA | 40.91 deg | no 25 uA point | 43.60 deg |
| writeloop deck, 2.5 uA | 53.19 deg | 56.92 deg | 47.45 deg |
| writeloop_cmd, 2.5 uA | 52.83 deg | 56.57 deg | 47.12 deg |

The command bench also prints the margin at 0.25 uA and 0.03 uA of M1 current
(pm_250n_deg, pm_30n_deg), which no row judges: 29.5 and 8.1 degrees at tt, 35.0 and
10.1 degrees at ss_cold, 22.9 and 5.8 degrees at ff_hot.
