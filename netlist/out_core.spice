.include rc_cell.spice
* out_core -- input mirror, gate-line RC low-pass and four regulated-cascode sinks (cgm_bias)
*
* IREF from trim_dac (20.5 uA at code 32, tt; about 15 to 32 uA over trim) flows into the diode MIN,
* the same device as each cell's M3. The gate line is filtered by RF and the MOS capacitor MCF
* (together with the four M3 gates) before it reaches the four rc_cell instances, so each output
* sinks I(IREF) x 1. PD high clamps the gate line to VSS (and each cell clamps its G and lifts
* its X, so every output is off at once).
*
* Ports  VDD VSS   supply, 3.0 to 3.6 V
*        PD        power-down, high = off
*        IREF      reference current in (sink, from trim_dac), diode node at about 1.2 V
*        VBP       core PMOS mirror gate, for each cell's M7 bias (2.5 uA a cell)
*        IOUT1..4  sink outputs, each = I(IREF); regulate from about 1.3 V (slow)
*        PGOOD     in, from pgood: high when the supply and the core are in regulation
*        OUTOK     out (drives 50 fF): the diagnostic flag, high only while PGOOD has been high for
*                  a delay (6 to 15 us) and every cell's flag F says that its X is inside its
*                  window (every output regulating); low at once with PD high or PGOOD low, and
*                  within 1 us of an output leaving compliance (open, shorted, pulled below it)
* Currents  IREF (20.5 uA at tt) + 4 x 2.5 uA feedback branches from VDD; the diagnostic mode
*           2.0 uA at tt (the four windows and flags, the AND's reference; function bench, schematic);
*           outputs excluded.
* Internal nets  GL (filtered gate line); F1..F4 (the cells' flags); NO (NOT OUTOK); DL, DLB, DLD
*           (PGOOD's delay).
* Drawn: layout/out_core.tcl (Magic, the kit's generators): MIN and the four M3 as one
* common-centroid array, each as four fingers of W 7; M5 as four fingers of W 5; RF as a
* serpentine of the kit's 0.35 um res_high_po. Its wires are extracted from the layout, so this
* file and rc_cell.spice hold devices only (the schematic that LVS matches).

.subckt out_core VDD VSS PD IREF VBP IOUT1 IOUT2 IOUT3 IOUT4 PGOOD OUTOK
* MIN: input diode, the same W and L as each cell's M3 (336 um^2, Vgst about 0.42 V at 20 uA).
XMIN IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=28 L=12 ad=8.12 as=8.12 pd=56.58 ps=56.58
* RF: gate-line filter resistor, 200 kOhm (612 squares of res_high_po at the narrowest standard
*     width, drawn as a serpentine). With the four M3 gates, MCF and the wire (about 3.9 pF) the
*     pole is 188 kHz at tt and 161 kHz at its lowest (ss, res high, 125 C): tau <= 1.0 us against
*     the settling budget's 1.2 us. It filters the trim DAC's noise and ripple before the mirror.
XRF IREF GL VSS sky130_fd_pr__res_high_po W=0.35 L=200
* MCF: gate-line MOS capacitor, 0.9 pF in inversion (GL at 1.2 V), adds to the M3 gates' 2.9 pF.
XMCF VSS GL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=18 L=18 ad=5.22 as=5.22 pd=36.58 ps=36.58
* MPDG: PD clamp of the gate line (the cell side of RF, where the M3 gates are); W/L = 1 empties
*       the line's ~4 pF in about 0.1 us and holds it within 30 mV of VSS against IREF through RF.
XMPDG GL PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* four outputs, each its own instance (independent mismatch of each M3)
X1 VDD VSS PD GL VBP IOUT1 F1 rc_cell
X2 VDD VSS PD GL VBP IOUT2 F2 rc_cell
X3 VDD VSS PD GL VBP IOUT3 F3 rc_cell
X4 VDD VSS PD GL VBP IOUT4 F4 rc_cell
* --- OUTOK = PGOOD AND F1..F4: a stack of mirrors of the cells' flag diodes pulls NO low against a
* --- half unit; PGOOD low pulls NO high at once. OUTOK = NOT NO.
XMAR NO  VBP   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAQ NO  PGOOD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAP NO  DLD   A0  VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA1 A0  F1    A1  VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2 A1  F2    A2  VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA3 A2  F3    A3  VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA4 A3  F4    VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- PGOOD's rise reaches the stack (XMAP) only through a delay: the outputs settle within 2 % up
* --- to 3.4 us after PGOOD rises (power-up and EN edge, tt), so OUTOK waits: 6.2 / 10.1 / 14.8 us
* --- after PGOOD on the power-up, fast / tt / slow (startup bench, schematic). DL charges from a
* --- narrow unit (XMD1) and is emptied at once while PGOOD is low (PGB high); a long inverter
* --- reads it at about VDD/2 (the delay then spreads less than at a threshold voltage), a second
* --- one gives DLD. Its fall needs no delay: PGOOD low pulls NO high at once through XMAQ.
XMBP PGB PGOOD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN PGB PGOOD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XMD1: the delay's source, a narrow unit (about 0.05 uA at tt). Its channel charge goes into VBP
*       as DL reaches VDD and XMD1 leaves saturation: two W 1 L 20 units in series moved the
*       outputs by 0.05 % at ss 27 C some 40 us into a power-up, where the trim procedure reads
*       (design notes); W 0.42 carries a fifth of that charge (0.006 %).
XMD1 DL  VBP   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDR DL  PGB   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XMDC: the delay's capacitor, an nfet on VSS (about 0.4 pF once DL passes its threshold). A pfet
*       on VDD (W 12 L 16) dragged DL below VSS as VDD fell to 0 V, and DL's slow return then
*       lifted PGOOD above VDD/2 at a supply of nanovolts, through their wiring (fast, every leaf
*       extracted: pgood_floor read 10 nV; design notes). Referred to VSS, DL stays at 0 V there.
XMDC VSS DL  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=14 ad=2.9 as=2.9 pd=20.58 ps=20.58
* XMEP, XMEN: long, so that the microseconds DL spends near the threshold draw about 1 uA at most
XMEP DLB DL  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN DLB DL  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFP DLD DLB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFN DLD DLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the output inverter (XMOP weak, W/L 1/19: 50 fF in about 20 ns) and XMOD, which pulls OUTOK low
* when PD rises: the cells' outputs fall within about 1 ns of PD crossing a threshold (MPX lifts
* X), PGOOD and so NO only some 100 ns later. W 30 empties OUTOK's 50 fF within that nanosecond
* (W 4 and W 10 left OUTOK high while an output was already 3 to 5 % off at slow: design notes).
XMOD OUTOK PD  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=30 L=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMOP OUTOK NO  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMON OUTOK NO  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends out_core
