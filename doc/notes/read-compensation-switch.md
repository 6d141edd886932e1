# Parked READ compensation loaded the output in WRITE

The READ Miller branch (1.6 pF with its nulling resistor) was first disconnected only at its
first-stage end, where it was parked on the nb bias node. Its other end stayed on the OTA
output, so in WRITE the output saw the resistor into 1.6 pF, which held the second stage's
gain near two above 60 MHz. The WRITE loop then could not cross over above about 50 MHz
without ringing.

A transmission gate now also cuts the branch from the output while wi is high. The
branch keeps its charge on nb and is reconnected on the turn to READ.
