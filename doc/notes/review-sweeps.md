# Release and clock-phase sweeps

Two cases of the second review need a sweep rather than one bench point, so their decks take
a parameter that is zero in CI and was swept once by hand with `signoff sim --at`
(schematic, no mismatch).

The release of a read cell against the other cell's 0.3 V peak (bench `top`, parameter
`release`, the peak moved from 300 ns before to 200 ns after the release at 15.6 us) gave no
miss at tt for -300, -200, -100, 0, 100 and 200 ns, and the largest error of the run stayed
at 2.62 mV (the 1.3 V pulse).

The pulses of bench `pair` shifted against the 50 MHz clock (parameter `phase`) gave no miss
and errors of 2.63 mV at tt (0, 5, 10 and 15 ns), 2.73 to 2.95 mV at ss_cold and 2.52 to
2.53 mV at ff_hot (0, 7 and 13 ns).
