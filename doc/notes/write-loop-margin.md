# WRITE loop phase margin and the M1 degeneration

Row write_loop_phase_margin takes the worst of M1 at 25 uA and 2.5 uA. Since the design
review of the first cut (DR13) the writeloop bench also prints the capture region, 0.25 uA
and 30 nA, where the comparator fires (`pm_25u_deg`, `pm_2u5_deg`, `pm_250n_deg`,
`pm_30n_deg`), takes the worse of the first and the last unity crossing, and loads the OTA
output with the open output switch as in the cell. Figures below are in degrees, from
`signoff sim signoff/ullpeak.toml writeloop --corner C` (schematic), in the order 25 uA,
2.5 uA, 0.25 uA, 30 nA.

## Attempt 1 (first cut)

With M1 connected straight to vdd, the WRITE loop's crossover moved by a factor of six
between 2.5 uA and 25 uA of M1 current, because M1 goes from weak to strong inversion. No
placement of the compensation zero gave 45 degrees at both ends (best seen: 37 and 22 degrees).

M1 (pfet_01v8 4/0.5) then got a 10 kOhm res_high_po in its source. It drops 0.25 V at
25 uA and flattens the loop's transconductance to about a factor of two over that range.
The resistor is outside the hold path, so it adds nothing to droop or to the held error.
At ss_cold M1 with its 10 kOhm cannot source 25 uA: the OTA output runs into its low rail
and the 25 uA point has no value. Wider M1 devices with less degeneration (W = 6 and 8 um,
2.5 to 10 kOhm) that reach 25 uA at ss_cold dropped the 25 uA margin at tt to 31 to 42
degrees with the first cut's compensation.

| corner | 25 uA | 2.5 uA | 0.25 uA | 30 nA |
|---|---|---|---|---|
| tt | 41.0 | 52.9 | 29.5 | 8.1 |
| ss_cold | none | 56.9 | 35.1 | 10.1 |
| ff_hot | 43.7 | 47.1 | 22.9 | 5.8 |

(ss_cold from the first bench, which had no 25 uA point there.)

## What was tried before attempt 2

- An LVT M1 behind a plain pfet switch in its source, on in WRITE and off in hold. The
  switch keeps the hold droop, but not the WRITE state: an armed cell's OTA output rests at
  vdd, and a 4/0.5 pfet_01v8_lvt there carries 66 nA at ff_hot (2 nA at L = 2), which walks
  C_H up by 2.7 V (82 mV at L = 2) between two refresh pulses. Its 30 nA point also lies
  above vdd at ff_hot, so the comparator's replica has no level to sit at. Dropped; see the
  LVT M1 note.
- A larger WRITE Miller capacitor (392 and 648 fF against 128 fF) gave 55 to 67 degrees at
  25 and 2.5 uA, but the slower integrator raised the largest peak error (no mismatch) from
  2.6 mV to 4.5 to 4.8 mV with 392 fF and 6.6 to 12.4 mV with 648 fF. Dropped; see the
  Miller capacitor note.
- A capacitor across M1's source resistor alone: a lead that only the high currents see,
  +11 degrees at 25 uA with 50 fF, but 200 fF pushed the crossover into the OTA's own poles.

## Attempt 2

- M1 plain pfet_01v8 12/0.25 (was 4/0.5). It needs 1.14 V of Vsg for 25 uA at ss_cold
  against 1.34 V, so with the same 10 kOhm it sources 25 uA with the OTA output at 0.15 V,
  where the OTA still has 71 dB. L = 0.25 is the shortest plain length with pA leakage
  (0.18 leaks 0.35 nA at ff_hot).
- The WRITE nulling resistor follows M1's current: 30 kOhm (XRWA) in series with 90 kOhm
  (XRW) that an nfet_01v8 0.42/1.3 (XRZN, gate on vdd) shorts while the OTA output sits low.
  Above about 1 uA the output is low, XRZN conducts and about 30 kOhm keeps the 25 uA
  crossover below the OTA's own pole pair; near the capture the output sits within 0.1 V of
  the comparator's ref, XRZN is off and the zero drops under the capture crossover. A fixed
  resistor cannot do both; see the nulling pole pair note.
- Second stage XS2 4/0.15 (was 8/0.5), a third of the gate capacitance on st.
- Comparator replica ten units of 12/0.25 (M1's new size) and an LVT mirror (walk; see the
  comparator trip offset note).

| corner | 25 uA | 2.5 uA | 0.25 uA | 30 nA |
|---|---|---|---|---|
| tt | 56.0 | 59.1 | 54.3 | 23.7 |
| ss_cold | 55.0 | 60.3 | 49.2 | 25.3 |
| ff_hot | 51.0 | 54.7 | 48.7 | 18.7 |

The row was met. Peak error with 10 samples: 2.45, 2.82 and 2.55 mV (tt, ss_cold, ff_hot).
Left open: the OTA gain fell to 65.9 dB at ff_hot (L = 0.15 second stage), and the 0.3 V
pulse's pk moved from -11 to +10 ns about its peak over the mismatch samples at ff_hot
(walk up to 21.7 ns).

## Attempt 3

- XS2 6/0.25: gain 73.4 dB at ff_hot, and 8 degrees more for the READ follower than W/L 16.
- Replica units 24/0.25, so ref sits at 15 nA of M1 (walk; see the small pulse note).

| corner | 25 uA | 2.5 uA | 0.25 uA | 30 nA |
|---|---|---|---|---|
| tt | 55.1 | 58.2 | 54.5 | 23.9 |
| ss_cold | 52.7 | 60.1 | 49.4 | 25.5 |
| ff_hot | 49.8 | 52.3 | 48.9 | 18.3 |

Peak error with 10 samples: 2.41, 2.80, 2.25 mV; walk 4.2, 6.3, 2.3 ns (up to 11.3 ns over
the samples). The corner crossings then found the 2.5 uA point lost at ff with high
resistors and capacitors (1.98 V, 85 C): -51 degrees at a second crossing near 240 MHz,
because 90 kOhm was too close to the value where the OTA's pole pair rises above 0 dB of
loop gain (it failed from 90 kOhm up, held at 80 kOhm, and with 10 fF more on st and 20 fF
more on out failed at 80 kOhm too).

## Attempt 4 (kept)

- XRW 60 kOhm (l = 60, was 90).
- XCS, a 20 fF cap_mim_m3_1 (3.2 x 3.2 um) from M1's source to vdd: a lead near 800 MHz
  that only the high currents see (gm R well above one), about 6 degrees at 25 uA.

| corner | 25 uA | 2.5 uA | 0.25 uA | 30 nA |
|---|---|---|---|---|
| tt | 62.6 | 60.3 | 44.8 | 16.8 |
| ss_cold | 59.7 | 61.5 | 42.8 | 18.5 |
| ff_hot | 56.5 | 57.9 | 38.7 | 12.3 |

Row figure 60.3, 59.7 and 56.5 degrees. With 10 fF added on st and 20 fF on out (a guess at
the drawn wiring) the worst point of the CI corners and the two passive crossings stays
near 51 degrees (ss with low resistors, 2.5 uA; scratch deck without the output switch). The crossings are in the corner-crossings
note. Peak error with 10 samples 2.59, 2.91 and 2.38 mV; walk 3.7, 5.0 and 2.4 ns (up to
8.4 ns over the samples).

## What the capture-region compensation gives

The switched nulling resistor moves the zero with M1's current. At 0.25 uA the margin went
from 23 to 35 degrees (first cut) to 39 to 45 degrees, and at 30 nA from 6 to 10 to 12 to
18 degrees. Attempt 3, with 90 kOhm, had 49 to 55 and 18 to 26 degrees and held the peaks
0.1 to 0.2 mV closer, but it is the one the high-resistor crossing broke. Below about
30 nA M1's transconductance (I/(n UT), under 1 uS) is too small for any zero the OTA can
hold at 25 uA, so the last few nanoseconds of every capture run with little margin. The
held error, 1.9 to 2.9 mV at every amplitude, is mostly the loop's lag near the peak, set
by the WRITE integrator's unity gain (225 MHz); it grew with every Miller capacitor larger
than 128 fF that was tried.

At hold levels near 1.3 V and 1.62 V (ss) M1 runs out of drain voltage before 25 uA; the
bench point is at 0.8 V and the pulses need well under 25 uA near their tops.
