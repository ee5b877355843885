* cgm_bias trim supply bench: 10 us VDD ramp at code 63 (every trim bit on), settle, then print
* trim_dac_ua, trim_dac's whole supply current averaged over 70..80 us: the drain currents of its
* PMOS unit sources on VDD (the fixed part XSF, the six bits XS0..XS5 and the pull-down bias
* unit XSB; the trim pins' pull-downs draw from the pins, not from VDD). The trim law asks
* 123 units of I_C/44 at code 63; iout63_ua, the mean output there, is printed beside it.
* ngspice's own meas and print make the figures, with no script.
.include ../netlist/cgm_bias.spice
.param code=63 tramp=10u
.include drive.inc
VSUP VSUP 0 PWL(0 0 {tramp} {vdd})
VEN ENS 0 PWL(0 0 {tramp} {vdd})
VH1 OUT1 0 2.0
VH2 OUT2 0 2.0
VH3 OUT3 0 2.0
VH4 OUT4 0 2.0
.save i(vm1) i(vm2) i(vm3) i(vm4)
.save @m.xdut.xdac.xsf.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xdac.xsb.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xdac.xs0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xdac.xs1.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xdac.xs2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xdac.xs3.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xdut.xdac.xs4.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xdac.xs5.msky130_fd_pr__pfet_g5v0d10v5[id]
.control
tran 20n 80u 0 50n uic
let i_dac = 1e6 * (abs(@m.xdut.xdac.xsf.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xdac.xsb.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xdac.xs0.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xdac.xs1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xdac.xs2.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xdac.xs3.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xdac.xs4.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xdac.xs5.msky130_fd_pr__pfet_g5v0d10v5[id]))
let i_out = 1e6 * (i(vm1) + i(vm2) + i(vm3) + i(vm4)) / 4
meas tran trim_dac_ua avg i_dac from=70u to=80u
meas tran iout63_ua avg i_out from=70u to=80u
print trim_dac_ua iout63_ua
.endc
.end
