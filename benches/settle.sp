READ output settling into the 3 pF adc
.include cells/pdh.spice
* the hold capacitor is set through the reset switch, pdd_out is precharged to the
* previous sample by a bench switch, then os closes: 0.3 to 1.3 V, 1.3 to 0.3 V, 0.3 to 0.9 V

vdd vdd 0 {vdd}
vsup bsup 0 {vdd}
ibias bsup ibias 10u
xbias vdd 0 ibias ota0 ota1 tail0 tail1 ref0 ref1 bias
rota1 vdd ota1 100k
rtail1 vdd tail1 200k
rref1 vdd ref1 2meg

vinsrc src 0 0.2
rsrc src vin 2k
* reset level steps to the next held voltage
vth thsrc 0 pwl(0 1.3 3u 1.3 3.001u 0.3 6u 0.3 6.001u 0.9)
rth thsrc vth 1k
* previous sample on the adc
vpre presrc 0 pwl(0 0.3 3u 0.3 3.001u 1.3 6u 1.3 6.001u 0.3)

vwi wi 0 0
vwg wg 0 0
vrs rs 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 3.1u 0 3.101u {vdd} 4u {vdd} 4.001u 0 6.1u 0 6.101u {vdd} 7u {vdd} 7.001u 0)
vpc pc 0 pwl(0 {vdd} 1.1u {vdd} 1.101u 0 3.1u 0 3.101u {vdd} 4.1u {vdd} 4.101u 0 6.1u 0 6.101u {vdd} 7.1u {vdd} 7.101u 0)
vos os 0 pwl(0 0 1.2u 0 1.201u {vdd} 2.7u {vdd} 2.701u 0 4.2u 0 4.201u {vdd} 5.7u {vdd} 5.701u 0 7.2u 0 7.201u {vdd} 8.7u {vdd} 8.701u 0)

xdut vdd 0 vin vth out pk wi wg rs os ota0 tail0 ref0 pdh
cadc out 0 3p
cwout out 0 30f
* adc precharge switch
xpcn presrc pc out 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6
xpcp presrc pcb out vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.4 as=2.4 pd=16.6 ps=16.6
xpin pcb pc 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xpip pcb pc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6

* step grid
* ngspice keeps one tmax for a whole run. A 0 V pulse train puts a breakpoint every 6 ns over
* the first 300 ns after each reset closes and after each os edge, and the rest takes steps of
* up to 20 ns. Without the grid on the reset, the held 0.9 V at ss_cold moves by 0.2 mV.
vgrid0 grid0 0 pulse(0 0 1.2u 6n 6n 6n 24n 13)
vgrid1 grid1 0 pulse(0 0 3.1u 6n 6n 6n 24n 13)
vgrid2 grid2 0 pulse(0 0 4.2u 6n 6n 6n 24n 13)
vgrid3 grid3 0 pulse(0 0 6.1u 6n 6n 6n 24n 13)
vgrid4 grid4 0 pulse(0 0 7.2u 6n 6n 6n 24n 13)

.save v(out) v(os)
.tran 1n 8.9u 0 20n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata settle.dat v(out) v(os)
.endc
.end
