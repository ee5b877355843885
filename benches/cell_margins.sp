* cgm_bias output-cell margins bench: 10 us VDD ramp at code 32, every output held at 1.6 V (the
* least output voltage of the specification's range, where the loop drives G highest), then print
* the bench rule's margins of the four regulated-cascode cells, Vds - Vdsat (magnitudes), each the
* least over the four cells and over 70..80 us:
*   margin_m3_v  M3 (mirror)   margin_m5_v  M5 (cascode)   margin_m7_v  M7 (M4's load, on VBP)
* and iout_ua, the least output current over the same window. The margins print only while every
* output sinks at least 8 uA (the bench rule's lower bound), so a dead cell fails the rows rather
* than reading as saturated. Schematic names (rc_cell instances X1..X4 of out_core): this deck runs
* in signoff/crossing_cases.toml, kind models, on the schematic; the macro's own benches find
* the same devices by their nets in the extracted core. ngspice's meas and print make every
* figure, with no script.
.include ../netlist/cgm_bias.spice
.param code=32 tramp=10u
.include drive.inc
VSUP VSUP 0 PWL(0 0 {tramp} {vdd})
VEN ENS 0 PWL(0 0 {tramp} {vdd})
VH1 OUT1 0 1.6
VH2 OUT2 0 1.6
VH3 OUT3 0 1.6
VH4 OUT4 0 1.6
.save @m.xdut.xout.x1.xm3.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xout.x1.xm3.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xdut.xout.x1.xm5.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xout.x1.xm5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xdut.xout.x1.xm7.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xout.x1.xm7.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.save @m.xdut.xout.x2.xm3.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xout.x2.xm3.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xdut.xout.x2.xm5.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xout.x2.xm5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xdut.xout.x2.xm7.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xout.x2.xm7.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.save @m.xdut.xout.x3.xm3.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xout.x3.xm3.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xdut.xout.x3.xm5.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xout.x3.xm5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xdut.xout.x3.xm7.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xout.x3.xm7.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.save @m.xdut.xout.x4.xm3.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xout.x4.xm3.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xdut.xout.x4.xm5.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xout.x4.xm5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xdut.xout.x4.xm7.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.xout.x4.xm7.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.save i(vm1) i(vm2) i(vm3) i(vm4)
.control
tran 20n 80u 0 50n uic
let mg_m3_1 = abs(@m.xdut.xout.x1.xm3.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xout.x1.xm3.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mg_m5_1 = abs(@m.xdut.xout.x1.xm5.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xout.x1.xm5.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mg_m7_1 = abs(@m.xdut.xout.x1.xm7.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xout.x1.xm7.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let mg_m3_2 = abs(@m.xdut.xout.x2.xm3.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xout.x2.xm3.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mg_m5_2 = abs(@m.xdut.xout.x2.xm5.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xout.x2.xm5.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mg_m7_2 = abs(@m.xdut.xout.x2.xm7.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xout.x2.xm7.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let mg_m3_3 = abs(@m.xdut.xout.x3.xm3.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xout.x3.xm3.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mg_m5_3 = abs(@m.xdut.xout.x3.xm5.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xout.x3.xm5.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mg_m7_3 = abs(@m.xdut.xout.x3.xm7.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xout.x3.xm7.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let mg_m3_4 = abs(@m.xdut.xout.x4.xm3.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xout.x4.xm3.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mg_m5_4 = abs(@m.xdut.xout.x4.xm5.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xout.x4.xm5.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let mg_m7_4 = abs(@m.xdut.xout.x4.xm7.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xout.x4.xm7.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let i1 = 1e6 * i(vm1)
let i2 = 1e6 * i(vm2)
let i3 = 1e6 * i(vm3)
let i4 = 1e6 * i(vm4)
meas tran iout1 min i1 from=70u to=80u
meas tran iout2 min i2 from=70u to=80u
meas tran iout3 min i3 from=70u to=80u
meas tran iout4 min i4 from=70u to=80u
meas tran m3_1 min mg_m3_1 from=70u to=80u
meas tran m3_2 min mg_m3_2 from=70u to=80u
meas tran m3_3 min mg_m3_3 from=70u to=80u
meas tran m3_4 min mg_m3_4 from=70u to=80u
meas tran m5_1 min mg_m5_1 from=70u to=80u
meas tran m5_2 min mg_m5_2 from=70u to=80u
meas tran m5_3 min mg_m5_3 from=70u to=80u
meas tran m5_4 min mg_m5_4 from=70u to=80u
meas tran m7_1 min mg_m7_1 from=70u to=80u
meas tran m7_2 min mg_m7_2 from=70u to=80u
meas tran m7_3 min mg_m7_3 from=70u to=80u
meas tran m7_4 min mg_m7_4 from=70u to=80u
let margin_m3_v = m3_1
let margin_m3_v = (margin_m3_v < m3_2) ? margin_m3_v : m3_2
let margin_m3_v = (margin_m3_v < m3_3) ? margin_m3_v : m3_3
let margin_m3_v = (margin_m3_v < m3_4) ? margin_m3_v : m3_4
let margin_m5_v = m5_1
let margin_m5_v = (margin_m5_v < m5_2) ? margin_m5_v : m5_2
let margin_m5_v = (margin_m5_v < m5_3) ? margin_m5_v : m5_3
let margin_m5_v = (margin_m5_v < m5_4) ? margin_m5_v : m5_4
let margin_m7_v = m7_1
let margin_m7_v = (margin_m7_v < m7_2) ? margin_m7_v : m7_2
let margin_m7_v = (margin_m7_v < m7_3) ? margin_m7_v : m7_3
let margin_m7_v = (margin_m7_v < m7_4) ? margin_m7_v : m7_4
let iout_ua = iout1
let iout_ua = (iout_ua < iout2) ? iout_ua : iout2
let iout_ua = (iout_ua < iout3) ? iout_ua : iout3
let iout_ua = (iout_ua < iout4) ? iout_ua : iout4
print iout_ua
if iout_ua < 8
  echo "no figure: an output sinks under 8 uA (a cell is not running); margins not printed"
else
  print margin_m3_v margin_m5_v margin_m7_v
end
.endc
.end
