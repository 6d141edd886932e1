# pdh layout: met3 landings under the minimum area

The first drawing of pdh failed DRC in both decks on met3's minimum area (0.24 um2, met3.6):
15 places in the KLayout deck, 45 edges in Magic's. A track that took a single stub was only
its via2 landing, 0.4 by 0.4 um (0.16 um2), and so were the met3 landings of the via stacks
that join a MIM top plate to its stub and the hold shields to the vss rails.

Every track is now at least 1 um long (0.4 um2), and a stack that meets no track lands on a
0.6 by 0.6 um met3 pad. Both decks report no violation.

The compact drawing (pdh-layout-wire-capacitance.md) keeps both: `span` in layout/pdh.tcl
gives every track, also one that shares its lane, at least 1 um, and tracks in one lane
stand 0.4 um apart at their ends.
