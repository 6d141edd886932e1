# pdh layout: gate contacts of short multi-finger devices

After the WRITE loop resize (M1 12/0.25 in three fingers, its replica units 24/0.25 in
six, XS2 6/0.25 in two) the drawing failed both checks: about 1,060 met1 spacing and 99
met1 area errors in Magic's rules (167 and 33 in the KLayout deck), and LVS counted 19
nfet_01v8 against 18 and 49 pfet_01v8 against 17 (parallel ones as one): fingers whose
gates were left open no longer merged. Below 0.26 um of gate length
the kit's MOS generator has no room for a row of poly contacts on one side, and puts them
on the bottom of even fingers and the top of odd ones, with the diffusion centred. The
script had drawn its gate bar where a one-sided row would be, across the top of the
stripes, and left the bottom contacts open.

`mos` in layout/pdh.tcl now knows the alternating form: a met1 bar over the bottom
contacts, one over the top contacts, and a met1 strap joining them left of the first
stripe, 0.16 um clear of that stripe's via. Both decks are clean and LVS matches.
