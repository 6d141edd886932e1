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

## Attempt 4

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

## The drawn cell (attempts 5 to 7)

On the first drawing of pdh the WRITE loop fell to 16.3, 13.7, 23.4 and 7.9 degrees at tt
(drawn-cell note). The attempts below were judged on the schematic and on a scaled-parasitic
netlist: the schematic pdh flattened with the drawn net names and the first extraction's
capacitors scaled by 0.5, a design margin for the redrawn cell (capacitors on nets that the
schematic no longer has are left out; the new net hc gets none, hold keeps all of its own).
Figures from `python3 benches/loopgain.py write` on that netlist with the corner's header;
the schematic figures of the kept design are also those of `signoff sim signoff/ullpeak.toml
writeloop --corner C --schematic`. Attempt 4 on the scaled netlist: 28.7 / 27.1 / 31.0 / 11.6
(tt), 33.5 / 31.8 / 28.3 / 13.0 (ss_cold), 19.0 / 22.1 / 27.2 / 3.4 (ff_hot).

### Attempt 5

- XCS removed: 46 fF of drawn capacitance on M1's source already undoes the 10 kOhm
  degeneration near 350 MHz, and the 20 fF on top raised the loop gain there into the OTA's
  poles (-61 degrees at 25 uA with that node's capacitance alone).
- The zero for 2.5 to 25 uA moved from the OTA onto the hold capacitor: XRH, a 1.35 kOhm
  res_high_po (w=1, l=3), in series with XCH1/XCH2 (2 pF, now on net hc), and XCHP, 0.39 pF
  (14 x 14 um MIM), straight on hold to end the phase lead. The zero rests on 2 pF and a small
  resistor instead of 30 kOhm against st's few tens of fF, the node that the drawn wiring
  loads most.
- XRWA 10 kOhm (l=10, was 30); XRW l=60 and XRZN unchanged.

| | 25 uA | 2.5 uA | 0.25 uA | 30 nA |
|---|---|---|---|---|
| tt, schematic | 92.2 | 90.4 | 44.9 | 15.2 |
| ss_cold, schematic | 82.6 | 84.8 | 42.3 | 16.7 |
| ff_hot, schematic | 87.7 | 86.5 | 37.6 | 11.1 |
| tt, scaled parasitics | 63.1 | 57.2 | 33.4 | 10.2 |
| ss_cold, scaled parasitics | 59.5 | 56.9 | 30.5 | 11.9 |
| ff_hot, scaled parasitics | 54.5 | 50.3 | 27.8 | 2.1 |

Peak error with 10 samples 2.47, 2.73 and 2.32 mV; at 250 ns 3.66, 4.14 and 3.52 mV
(attempt 4: 4.62 mV at ss_cold). Dropped: on the schematic at ff with high resistors and
capacitors the 2.5 uA point crossed unity a second time near 300 MHz (-57 degrees). There
M1 at 2.5 uA leaves the output high enough that XRZN is off, the 70 kOhm nulling resistor
lets the st/out pole pair ring (nulling pole pair note), and the phase lead on the hold capacitor
lifts the loop gain there to 0 dB. Drawn capacitance on st and out damps the pair, the
schematic has none.

### Attempt 6

- As attempt 5 with XCW 200 fF (10 x 10 um, was 8 x 8) and XRW l=40, the same capture zero
  with less nulling resistance, so the st/out pair is better damped.

| | 25 uA | 2.5 uA | 0.25 uA | 30 nA |
|---|---|---|---|---|
| tt, schematic | 95.0 | 84.8 | 40.0 | 13.7 |
| ff_hot, schematic | 88.9 | 78.1 | 33.5 | 10.2 |
| ff, high passives, schematic | 101.1 | 100.5 | 46.9 | 16.4 |
| tt, scaled parasitics | 69.5 | 61.4 | 32.2 | 10.4 |
| ss_cold, scaled parasitics | 65.0 | 60.9 | 31.1 | 11.7 |
| ff_hot, scaled parasitics | 61.8 | 55.3 | 26.7 | 3.5 |

Dropped: the slower integrator raised the peak error at tt to 3.33 mV with 10 samples, the
250 ns error to 6.70 mV and the walk to 21.8 ns (28.4 ns over the samples), as the Miller
capacitor note found for 392 fF.

### Attempt 7 (kept)

- XRH 2.33 kOhm (w=1, l=6): the zero near 33 MHz.
- XCHP 0.65 pF (18 x 18 um): the phase lead ends near 140 MHz, and the loop gain stays 2.9 dB or
  more below unity where the st/out pair rings on the schematic.
- XRW 41 kOhm (l=40), XRWA 11 kOhm (l=10), XCW 128 fF as before; XCS removed.

| | 25 uA | 2.5 uA | 0.25 uA | 30 nA |
|---|---|---|---|---|
| tt, schematic | 79.0 | 86.0 | 38.4 | 12.2 |
| ss_cold, schematic | 78.7 | 84.3 | 39.2 | 13.7 |
| ff_hot, schematic | 77.7 | 80.0 | 31.6 | 8.7 |
| ff, high passives, schematic | 82.5 | 92.7 | 45.5 | 14.9 |
| ss, low passives, schematic | 74.6 | 67.8 | 27.4 | 7.6 |
| tt, scaled parasitics (0.5) | 56.4 | 59.9 | 29.5 | 7.7 |
| ss_cold, scaled parasitics (0.5) | 60.5 | 60.1 | 29.3 | 9.7 |
| ff_hot, scaled parasitics (0.5) | 50.7 | 54.3 | 23.9 | 0.0 |
| ff, high passives, scaled (0.5) | 59.6 | 65.1 | 37.0 | 7.4 |
| ss, low passives, scaled (0.5) | 53.2 | 44.5 | 18.4 | 3.5 |
| tt, scaled (0.33) | 62.0 | 67.1 | 32.1 | 9.5 |
| ss_cold, scaled (0.33) | 65.2 | 66.5 | 32.1 | 11.0 |
| ff_hot, scaled (0.33) | 57.6 | 61.6 | 26.2 | 2.4 |
| tt, first drawing (1.0) | 45.2 | 44.7 | 23.5 | 3.0 |
| ss_cold, first drawing (1.0) | 51.0 | 47.3 | 22.7 | 6.1 |
| ff_hot, first drawing (1.0) | 36.4 | 38.3 | 18.5 | -4.4 |

Row figure on the schematic 79.0, 78.7 and 77.7 degrees; with the scaled parasitics 56.4,
60.1 and 50.7. Peak error with 10 samples (schematic) 2.43, 2.58 and 2.30 mV; at 250 ns
3.37, 3.49 and 3.38 mV; walk 4.8, 5.8 and 6.0 ns (up to 13.1 ns over the samples at ff_hot).
The capture region is a little below attempt 4's: the smaller nulling resistor that keeps
the st/out pair quiet also places the capture zero higher, and at ff_hot with the scaled
parasitics the 30 nA point has no margin left. The row does not hold with the first
drawing's full capacitance at tt and ff_hot: the redrawn cell has to come in near half of
it or below.

Other rows on the schematic: pair 2.39, 2.49, 2.25 mV; settle 144, 156, 126 ns; follower
75.4, 95.4, 62.6 degrees (69.9 and 57.3 at tt and ff_hot with the scaled parasitics, against
70.9 and 58.4 for attempt 4); droop 4.52 mV/ms at ff_hot; top 339 uA at tt, no misses at
any corner. At the crossings without mismatch: ss at 1.62 V and 85 C, WRITE loop 81.0
degrees, peak error 3.09 mV, walk 13.2 ns; ff at 1.62 V and 85 C, 75.1 degrees, 2.70 mV,
10.4 ns (attempt 4: 3.32 and 2.78 mV, 8.3 and 3.8 ns).

Tried after: an LVT XRZN (w=0.5, l=1.3) with XRWA l=12 and XRW l=55 gave 5 to 8 degrees
more at 0.25 uA at ff_hot (scaled and schematic) and 3 more at 30 nA, but 2 to 3 fewer at
0.25 uA at ss_cold and 2 fewer at 2.5 uA at ss_cold (scaled); not taken.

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

## On the drawn cell

The figures above are schematic (attempts 2 to 4) or schematic with scaled capacitance
(attempts 5 to 7). The kept design, attempt 7, on the redrawn and extracted pdh meets the row
at every corner: 67.2, 68.9 and 63.4 degrees at tt, ss_cold and ff_hot; at 0.25 uA it keeps
27.6 to 34.3 degrees and at 30 nA 4.8 to 11.3 degrees, below attempt 4's capture region on
the schematic (drawn-cell note).
