# The smallest pulse's pk moved with mismatch

With the comparator's trip offset mended and the replica at 30 nA of M1 current, walk was
3.8 to 11.6 ns at the three corners without mismatch, but over the ten mismatch samples at
ff_hot the 0.3 V pulse fired between 11 ns before and 10 ns after its peak while the larger
pulses stayed at 7 to 15 ns after theirs (walk up to 21.7 ns).

Cause: the small pulse reaches a given M1 current long before its peak (30 nA is a slope of
15 mV/us on 2 pF, 9 ns before the top of a 0.1 V pulse at 500 ns peaking, against under
1 ns for 1.1 V), so its firing time moves by about 9 ns for each e-fold of the replica's
equivalent current, and the comparator's and replica's mismatch (a few mV, tens of
percent of current) moves it with them.

Fix: the replica units are 24/0.25, twice M1's width at M1's length, so ref marks 15 nA.
Without mismatch the small pulse now fires 14 to 22 ns after its peak, next to the others,
and walk over the samples is at most 6.3, 7.7 and 8.4 ns (tt, ss_cold, ff_hot).
