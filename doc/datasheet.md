# ullpeak datasheet

ullpeak is a two-cell peak detector and derandomizer for SKY130 at 1.8 V. It sits behind
the channel multiplexer of a multichannel X-ray spectroscopy readout, takes the heights of
semi-Gaussian shaper pulses (500 ns peaking, 0.2 V baseline, peaks 0.3 to 1.3 V) to within
4 mV with no pedestal calibration, and hands them to a shared ADC in order of arrival,
together with the address of the cell that holds each one.

## Operation

Each cell is a two-phase peak detect and hold. In WRITE the OTA compares the input with the
hold capacitor C_H and drives the gate of the PMOS rectifier M1, which charges C_H until
the input turns down. The comparator watches the OTA output, and its rising edge (pk) tells
the controller that the peak has passed. The controller then opens the gate switch and
turns the cell to READ, where the same OTA becomes a unity-gain follower of C_H. Its offset
and common-mode error were inside the WRITE loop too, so they cancel, and only the residue
(Vg,peak - Vin,peak)/A0 of the finite gain is left.

The controller (pdd_ctrl) arms one empty cell at a time, once the input sits below that
cell's C_H. A captured cell's address goes into a two-deep FIFO and valid rises. The DAQ
answers with read, which puts the oldest cell on pdd_out and its address on addr, and with
reset once it has converted, which releases the cell. A pulse that arrives while both
cells are full is not captured. While a cell is armed and quiet, its C_H is refreshed to
vth for one clock every 4096 clocks.

```
                vin (2 kOhm source) ---------+--------------------+
                                             |                    |
 ibias 10 uA --> [bias] ==============> [pdh cell 0]         [pdh cell 1]
                  mirror tree            ota, rectifier,      ota, rectifier,
                                         comparator, outsel   comparator, outsel
                                           | pk0   |             |   pk1 |
                                           |       +--> pdd_out <--+     |   (3 pF ADC)
                                           v                             v
 clk, rst_n, read, reset,             [pdd_ctrl, SystemVerilog]  --> pk_fnd, addr, valid
 tsel, force_write, force_read         wi, wg, rs, os of each cell
```

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V analog and controller supply |
| vin | in | shaper output through the channel multiplexer (2 kOhm) |
| vth | in | reset level of C_H, 0.25 V |
| ibias | in | 10 uA reference current |
| pdd_out | out | held peak of the cell being read, into the ADC's 3 pF |
| clk | in | 50 MHz controller clock |
| rst_n | in | asynchronous reset, active low, released through two flops |
| read | in | DAQ read request; a rising edge takes the oldest full cell |
| reset | in | DAQ conversion done; a rising edge releases the cell being read |
| valid | out | at least one held peak waits in the FIFO |
| addr | out | address of the cell on pdd_out |
| pk_fnd | out | peak found: the armed cell's comparator edge through gates only |
| tsel | in | test: cell chosen by force_write and force_read |
| force_write | in | test: arms the chosen cell and holds it in WRITE |
| force_read | in | test: turns the chosen cell to READ and puts it on pdd_out |

Inside the block the controller drives wi (input switch), wg (gate switch), rs (C_H reset)
and os (output select) of each cell, and reads each cell's pk.

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -20 to 85 C |
| input | 0.2 V baseline, peaks 0.3 to 1.3 V, CR-RC^4 shaping at 500 ns peaking, 2 kOhm source |
| vth | 0.25 V |
| ibias | 10 uA |
| pdd_out load | 3 pF |
| clock | 50 MHz |
| readout | one read and reset cycle a microsecond (1 MHz) |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors
high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low).

## Results

FIGURES_SOURCE

<!-- rows: not written yet -->
<!-- end of rows -->

## Readout handshake

All DAQ inputs are synchronised by two flops, so an input edge takes effect on the second
or third clock after it. Times below are in 20 ns clocks from the input's rising edge.

| event | response | delay |
|---|---|---|
| pk rises on the armed cell (peak passed) | pk_fnd rises | gates only, a few ns |
| the same | wg of that cell falls | 2 to 3 clocks |
| the same | wi falls (turn to READ), the address enters the FIFO and valid rises | 3 to 4 clocks |
| read rises with valid high | os of the oldest full cell rises, addr shows its address, valid falls if the FIFO is then empty | 2 to 3 clocks |
| pdd_out settles to 1 mV | | within 250 ns of os |
| reset rises | os falls, rs rises (C_H back to vth) | 2 to 3 clocks |
| the same | cell armed again, once no other cell is armed and its pk shows the input below its C_H | about 16 clocks |
| a cell armed while the input was already rising, with no qualified pk low since | cell back to empty, C_H reset to vth (late arm) | 16 clocks after arming |
| a cell armed and quiet | rs high for one clock (C_H refreshed to vth) | every 4096 clocks (82 us) |

A peak is taken only after pk has been low for three synchronised clocks, counting none
of the first two armed clocks, whose samples were taken before the gate switch closed.
A read with valid low and a reset while no cell is being read are ignored. The DAQ must
leave at least 250 ns between os rising and its sample; the benches sample 440 ns after
os. A reset before the conversion ends loses that peak, and a read while a cell is still
being read is ignored.

## Production test

With force_write high, the cell chosen by tsel is armed and held in WRITE, so a tester can
put a pulse or a level on vin. Raising force_read (and dropping force_write) turns that
cell to READ and puts it on pdd_out with addr = tsel, where its peak error and, over a few
microseconds, its droop can be read. Dropping both pins releases the cell. The bench
`tester` does exactly this for both cells at 0.3 and 1.3 V.

## Curves

CURVES

## Power

POWER

## Open items

OPEN
