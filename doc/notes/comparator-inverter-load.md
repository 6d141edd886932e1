# Comparator delay set by its own inverter

The first comparator had a 3.4 um2 inverter NMOS (W=0.42 L=8) to keep the crowbar current
small while stage rests near 0.8 V at ff_hot. Its gate was most of the capacitance on stage,
so stage slewed slowly after the pair had switched. With a 2 uA tail the delay from vg
crossing ref to pk was 11.5 to 13 ns at 20 V/us and 15.1 ns at 10 V/us at tt, on the 15 ns
limit.

The inverter NMOS is now L=2 and the tail is 3 uA (three bias units). The delay is 5.2 to
5.8 ns at 20 V/us over the three corners. The crowbar at ff_hot rose to about 1.7 uA, and the
comparator draws at most 5.8 uA.
