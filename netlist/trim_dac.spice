* trim_dac -- 6-bit binary-weighted trim mirror of cgm_bias (hand-written, SKY130 5 V MOS)
*
* IREF = I_u (F + code), I_u = I_C/44 (one pfet unit W=1 L=10 on VBP, the core mirror's unit),
* code = TRIM5..TRIM0 as a binary number (pin high = bit on), F = 60 fixed units (the subcircuit
* parameter below, the one place F is written). With the real bm_core: 13.36 / 20.48 / 27.39 uA
* at code 0 / 32 / 63 (tt, 27 C, 3.3 V), within 0.01 % of I_C/44 (60 + code) at tt, ss -40 C and
* ff 125 C and at the crossings; unit sources 0.13 V (ss -40 C) to 0.36 V (ff 125 C) above their
* knee. Each group (fixed part, bit 0..5) is one cascoded source instance of N units (m=N mult=N:
* the units of one group switch together and share one mismatch draw; the groups mismatch
* independently); each bit passes an NMOS switch gated directly by its pin (no inverter, no
* logic). A switched-off bit's source leaves saturation (its drain rises towards VDD) and carries
* nothing.
* Pins: each has a pull-down nfet mirrored from one VBP unit, so an open pin reads 0 while the
* core runs; a pin held high draws I_u from its driver (0.22 uA tt, 0.43 uA ff 125 C).
* PD high (disabled): the core holds VBP and VBPC at VDD, so every source is off; MPD, a PMOS in
* the common output gated by PD, opens IREF as well, whatever VBP does (IREF 8 pA, ff 125 C).
* Ports: VDD VSS PD VBP VBPC TRIM0..TRIM5 IREF; IREF sources into out_core's diode (1.1 to 1.6 V).
* Supply current: IREF plus one unit (I_u) for the pull-down bias, 124 I_u = 27.6 uA at code 63, tt
* (the crossings configuration's trim_supply row).
* Drawn: layout/trim_dac.tcl (Magic, the kit's generators): the 123 units, each source stacked
* with its cascode in one diffusion, in one common-centroid array (every group's centroid at the
* array's centre, bit 0's unit there) with dummy units on every side; the switches, MPD and the
* pull-downs below it. Its wires are extracted from the layout, so this file holds devices only
* (the schematic that LVS matches), with the array's dummies whose gates are on VBP and VBPC. In
* the extracted netlist every unit is its own device, with its own mismatch draw.
*
.subckt trim_dac VDD VSS PD VBP VBPC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IREF F=60
* --- fixed part: F units, always on ---
XSF  SF  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 m={F} mult={F} ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit source: same unit as the core mirror, I_u = I_C/44
XCF  ISUM VBPC SF VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 m={F} mult={F} ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, same unit (gate VBPC): SF 0.13 V (ss -40 C) to 0.36 V (ff 125 C) above its knee
* --- bit 0: 1 unit ---
XS0  S0  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit source
XC0  D0  VBPC S0  VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
XW0  D0  TRIM0 ISUM VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch: 0.5 uA max (1 uA ff 125 C)
* --- bit 1: 2 units ---
XS1  S1  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units
XC1  D1  VBPC S1  VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
XW1  D1  TRIM1 ISUM VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch: 1 uA max
* --- bit 2: 4 units ---
XS2  S2  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units
XC2  D2  VBPC S2  VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
XW2  D2  TRIM2 ISUM VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch: 2 uA max
* --- bit 3: 8 units ---
XS3  S3  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 units
XC3  D3  VBPC S3  VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
XW3  D3  TRIM3 ISUM VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch: 4 uA max
* --- bit 4: 16 units ---
XS4  S4  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 units
XC4  D4  VBPC S4  VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
XW4  D4  TRIM4 ISUM VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch: 7 uA max
* --- bit 5: 32 units ---
XS5  S5  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 32 units
XC5  D5  VBPC S5  VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
XW5  D5  TRIM5 ISUM VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch: 14 uA max (fast, hot)
* --- dummies of the drawn array (layout/trim_dac.tcl): the units of the rows above and below the
* --- active grid (5 columns) and its two spare cells, every contact on VDD; their gates are the
* --- columns' VBP and VBPC poly, so LVS keeps them (the dummy columns, gates on VDD too, drop out)
XDS  VDD VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ source-side dummies: gate load on VBP only
XDC  VDD VBPC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode-side dummies: gate load on VBPC only
* --- power-down: common output switch ---
XMPD IREF PD ISUM ISUM sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PD low: on, body on its source (own n-well, no body effect): under 50 mV at 47 uA; PD high: IREF open
* --- weak pull-downs: an open pin reads 0 (one unit mirrored, about 0.23 uA a pin at tt) ---
XSB  NB  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, I_u, biases the pin pull-downs
XNB  NB  NB   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode of the pull-down mirror
XQ0  TRIM0 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pin pull-down 1:1: I_u from a pin held high
XQ1  TRIM1 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pin pull-down
XQ2  TRIM2 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pin pull-down
XQ3  TRIM3 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pin pull-down
XQ4  TRIM4 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pin pull-down
XQ5  TRIM5 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pin pull-down
.ends trim_dac
