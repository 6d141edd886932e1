# Hold capacitor pumped at the arm

An empty cell whose input stands above vth has its OTA at the low rail, since the loop is
open and vin is above C_H = vth. When the controller opened the reset switch and closed wg
one clock later, M1's gate went from its pull-up straight to that rail. M1 was then fully on
and C_H ran past vin before the loop could pull the gate back (design review, DR39). With
vin 2 mV above vth the cell ended 51 to 163 mV above its input, enough to hide any small
pulse that followed.

## Fix

The controller now closes wg while rs still holds C_H (TRACK) and opens rs at least two
clocks later. M1's first burst still lifts C_H by 70 to 110 mV (tt and ss_hot), but the
reset switch drains it back towards vth while the loop comes off its rail, and with vin
above vth M1's current flows on through the switch into vth. When rs opens, the loop is
already in control.

What is left has two parts. The first is the burst not yet drained after 40 ns, which
dominates at small steps and is worst at ss_hot. The second is the handoff itself, since the
current that the loop was sending into vth lands on C_H until the loop cuts M1 back. That
part grows with vin - vth, so a deeper arm is pumped further.

## Results

C_H - vin in mV, read 200 ns after the last switch edge, with vth from 0.25 V through 1 kOhm
and the input through 2 kOhm. The new order is bench arm_pump (wg rises, rs falls 40 ns
later). The old order is a copy of it with rs falling first and wg rising 20 ns later. The
50 and 200 mV rows come from copies with the input levels changed. All runs are `signoff
sim` on the extracted pdh with the schematic bias tree, no mismatch, and the copies in this
table take steps of at most 1 ns. The row judges the larger magnitude of the 2 and 20 mV
cases, at most 30 mV, and we aim at 10 mV.

| order | vin - vth | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| old | 2 mV | 95.3 | 50.8 | 163.0 | 68.2 | 154.1 |
| old | 20 mV | 114.8 | 60.5 | 197.1 | 77.7 | 180.3 |
| old | 50 mV | 115.8 | 60.6 | 197.8 | 79.0 | 179.9 |
| old | 200 mV | 91.7 | 55.5 | 162.2 | 63.3 | 144.5 |
| new | 2 mV | 6.8 | 6.2 | 6.4 | 15.8 | 0.2 |
| new | 20 mV | 4.9 | 7.7 | 4.0 | 12.9 | 6.6 |
| new | 50 mV | 13.2 | 15.6 | 11.3 | 18.2 | 17.1 |
| new | 200 mV | 83.6 | 57.4 | 36.3 | 65.2 | 74.6 |

The row passes at every corner, but ss_hot misses the aim by 5.8 mV. A longer TRACK does not
close it. The table below gives the row's figure from copies of the bench with rs falling
later. The 2 mV case falls (15.8 mV to 5.0 mV at ss_hot with 60 ns), and the 20 mV case
rises to 7 to 13 mV once the loop has settled into the switch.

| wg to rs | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| 40 ns | 6.8 | 7.7 | 6.4 | 15.8 | 6.6 |
| 60 ns | 8.9 | 8.9 | 7.3 | 10.1 | 11.4 |
| 80 ns | 10.8 | 10.0 | 10.8 | 12.3 | 11.4 |
| 100 ns | 10.7 | 10.1 | 11.4 | 13.3 | 11.3 |

A slower rs edge does little. A 30 ns fall after 40 ns of TRACK gave 6.7, 10.9 and 8.9 mV at
tt, ss_hot and ff_cold, because it only lengthens the drain. Once the burst has drained, the
handoff step of the 20 mV case stays at 10 to 13 mV, so the aim needs a change in the cell,
which has not been tried.

## Bench

The deck arms two cells at once, each with its own input and vth on one bias tree, so both
cases start from the settled operating point and the run ends at 340 ns. It takes 1.9 CPU
seconds at tt in ngspice alone (`/usr/bin/time` on the deck that `signoff sim` wrote), and
about 5 s with signoff's extraction. Steps of at most 4 ns move the figures by less than
0.05 mV against 0.25 ns at tt and ss_hot.
