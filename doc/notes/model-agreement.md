# Model agreement on peak error

The real-number model (`model/pdh_model.sv`) agrees with the extracted pdh within 0.25 mV on
peak error at the five amplitudes of the peak deck, at every corner. The row allows 1 mV.
The figures below come from `signoff sim signoff/ullpeak.toml model --corner C`, which fits
the model from block runs at the corner and then runs the peak deck and the model side by
side (60 to 75 s a corner).

| peak | tt transistors / model | ss_cold transistors / model | ff_hot transistors / model |
|---|---|---|---|
| 0.30 V | 2.058 / 1.879 mV | 2.175 / 1.945 mV | 1.730 / 1.795 mV |
| 0.55 V | 2.731 / 2.655 mV | 2.914 / 2.822 mV | 1.957 / 2.042 mV |
| 0.80 V | 2.413 / 2.423 mV | 2.454 / 2.424 mV | 1.895 / 2.091 mV |
| 1.05 V | 2.658 / 2.676 mV | 2.903 / 2.857 mV | 2.182 / 2.430 mV |
| 1.30 V | 3.198 / 3.189 mV | 3.273 / 3.224 mV | 2.506 / 2.744 mV |
| agreement | 0.179 mV | 0.230 mV | 0.248 mV |

Most of the error is the WRITE loop's overshoot at the peak, 2 to 2.5 mV, which is why a
first-order lag cannot agree (design review, DR7). The static parts nearly cancel. At tt
the WRITE offset holds the node 0.63 mV above vin at 0.3 V and the READ follower reads
0.53 mV low, and the turn to READ moves the hold node by -0.47 mV at 0.3 V and up to
+0.68 mV at 1.3 V. The block runs measure each of these at five levels, so the model
carries them as tables.

The first fit described M1 by an EKV equation with a source resistor. It missed the
measured gate voltage by 6.4 mV rms, because the weak-inversion slope of the drawn M1 runs
from 37 to 50 mV a neper between 1 and 100 nA, and the fitted resistor came out at 3.2 kOhm.
Agreement was 0.35, 0.38 and 0.17 mV at tt, ss_cold and ff_hot. The model now takes M1's
measured current against its gate voltage on each hold level, with the source resistor's
degeneration in it, which gave the figures above.

The worst amplitude is the 0.3 V pulse at tt and ss_cold, where the model reads 0.18 and
0.23 mV lower than the transistors, and the 1.05 and 1.3 V pulses at ff_hot, where it reads
0.25 and 0.24 mV higher. The model steps by 0.5 ns; at 0.1 ns its errors move by less than
0.01 mV.

With the hold dummies (hold-dummy note) the same bench gives 0.2782, 0.2712 and 0.3298 mV at
tt, ss_cold and ff_hot in the CI run of commit a0c6873; the datasheet's agreement curve is
drawn from that run.

At the two crossings of the five-corner limits the bench gives 0.0514 mV at ss_hot and
0.1779 mV at ff_cold (model fit at ss_hot note).
