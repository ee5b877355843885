* rc_cell -- regulated-cascode 20 uA current sink, one of four outputs of out_core (cgm_bias)
*
* M3 mirrors the gate line GATE (set by out_core's input diode) into X. The feedback device M4
* senses X and drives the cascode gate G, so X is held at Vgs(M4) whatever OUT does; M5 passes
* M3's current to OUT. M7 (11 core units from VBP, about 2.5 uA) is M4's load and G's pull-up;
* MCC compensates the loop at G. PD high clamps G to VSS and lifts X to about VDD - 1.2 V, so M5
* is held hard off and the output sinks < 1 nA within 0.1 us.
*
* Ports  VDD VSS   supply, 3.0 to 3.6 V
*        PD        power-down, high = off
*        GATE      mirror gate line from out_core (about 1.2 V running)
*        VBP       core PMOS mirror gate (unit pfet W=1 L=10 carries I_C/44 = 0.226 uA)
*        OUT       sink output, 20 uA at IREF = 20 uA; regulates from about 1.3 V (slow)
*        F         the cell's flag, to out_core's AND: a diode node carrying a half unit (about
*                  0.1 uA at tt) only while X is inside its window, about 80 mV either side of its
*                  regulated value; at 0 V (no current) when X leaves it or the core is off
* Currents  OUT = I(GATE line diode) x 1 (M3 same size as the input diode);
*           VDD: 2.5 uA through M7/M4 (11 units of I_C/44); the window and flag 0.37 uA at tt:
*           MLS 0.12, MFS 0.11, and MHS 0.14 (its unit held below 0.23 uA by MDH, NH near VDD);
*           a power-up at tt, code 32, schematic, read at 59 us (trial run on e6e28be).
* Internal nets  X (M3 drain, M5 source, M4 gate), G (M5 gate); NL, NH (the window's low and high
*           sides), S1, S2 (the flag's current path).
* Window: an output left open, shorted to VSS or pulled below its compliance lets X fall (M5
* leaves saturation, the loop lifts G to VDD and X follows OUT down); the low side trips while
* M3 is still saturated (outok_order: M3's current 0.42 to 0.58 % down when OUTOK falls,
* schematic, tt / slow / fast). Edges from trial runs with X forced (whole macro, schematic):
* low 82 / 43 / 160 mV below X, high 85 / 80 / 97 mV above, tt / slow / fast.
* Off (PD high): output < 1 nA (0.4 nA at 125 C, junction leakage); no supply current.
* Drawn as part of out_core (layout/out_core.tcl); its wires are extracted from that layout.

.subckt rc_cell VDD VSS PD GATE VBP OUT F
* M3: output mirror device, same size as out_core's input diode; W x L = 336 um^2 >= 300 so that
*     sigma(I1-I2)/I = sqrt(2) x gm/Id x 8.2 mV/sqrt(WL) = 0.28 % at gm/Id 4.5; W/L 2.33 puts
*     Vgst at about 0.42 V (tt, 20 uA), Vdsat 0.34 V; 0.60 V at fast, 125 C, 40 uA (code 32),
*     0.51 V at fast's trimmed code 7 (rout bench at 2.0 V out, extracted core): X = 1.06 to 1.11 V
*     leaves M3 0.5 V or more above its knee.
XM3 X GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=28 L=12 ad=8.12 as=8.12 pd=56.58 ps=56.58
* M5: cascode. L = 0.5 um is the kit's shortest bin, whose impact-ionisation beta0 (36.96 V)
*     is highest: simulated g_ii at Vout 3.0 V is 7 pA/V (tt), 16 pA/V (slow, -40 C), against
*     about 1000 pA/V for L >= 8 um (the 1/g_ii floor of Rout is 60 GOhm worst, not < 1 GOhm).
*     W = 20 keeps it near weak inversion at 20 uA: Vdsat about 0.1 V, so the cell regulates
*     down to X + 0.2 V.
XM5 OUT G X VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* M4: feedback device. At 2.5 uA, W/L = 0.7 sets X = Vgs(M4), about 1.06 V at tt (1.11 V at
*     fast, 1.17 V at ss, res low, 125 C). X balances two limits: G = X + Vgs(M5) must leave M7
*     0.1 V above its knee at ss, res low, 125 C, 3.0 V, where M7's Vdsat is 0.57 V (0.16 V left
*     at 1.6 V out); X must stay near the input diode's Vgs (1.18 to 1.25 V) so that M3's
*     systematic error stays within the plan's 0.2 % (0.17 % at fast). W = 2 left M7 in triode
*     there, W = 4 put the error at 0.20 % (design notes, "At the crossings").
*     L = 5, not 10: a 10 um device's own transit delay (fT about 24 MHz) cost 10 to 25 deg at
*     the loop's crossover and its gate loaded X; L = 5 keeps ro4 above ro7 (23 MOhm), so the
*     loop gain gm4 (ro4 || ro7) stays above 150.
XM4 G X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3.5 L=5 ad=1.015 as=1.015 pd=7.58 ps=7.58
* M7: M4's bias source, 11 core units (2.49 uA at tt) from VBP; copies of the unit so its
*     mismatch is one draw scaled as 1/sqrt(11).
XM7 G VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 m=11 mult=11 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MCC: compensation MOS capacitor on G (140 fF, inverted at G = 2.2 V): puts the loop's
*      crossover at 8 to 13 MHz, far below gm5/C(X) (about 1 GHz with the devices' 46 fF on
*      X; 0.63 to 0.70 GHz with the drawn X wiring's 35 to 44 fF, tt), for 87 deg (schematic)
*      with 2 pF on OUT at every corner; G still slews from 0 to 2.2 V on M7's 2.5 uA in about
*      0.15 us.
XMCC VSS G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=7 L=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
* MPD: PD clamp of G. W/L = 1: holds G within 15 mV of VSS even against M7's 2.5 uA (should
*      VBP not yet have risen) and empties G's ~170 fF in well under 100 ns.
XMPD G PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MPX: PD lift of X (source follower from VDD, gate PD). With G clamped alone, M3 empties X
*      and M5 is left at Vgs about 0 with the whole output voltage across it: its subthreshold
*      current recharges X only slowly, 17 nA still flowing 1 us after PD (tt). Lifting X to
*      about VDD - 1.2 V turns M5 hard off at once (< 0.15 nA at 0.1 us, all corners). Off when
*      running (Vgs = -X, about -1.15 V). W/L = 1, minimum load on X.
XMPX VDD PD X VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- diagnostic window on X: F carries a current only while X sits within its window ---
* MLS, MDL: low side. MDL is a narrow copy of M4 (gate on X) against a half unit; NL is low while
*      X is above the low edge, 43 to 160 mV below X (slow / fast; 82 mV tt).
XMLS NL VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDL NL X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.7 L=10 ad=0.2 as=0.2 pd=1.98 ps=1.98
* MHS, MDH: high side. MDH (W 0.42 L 10) against one core unit; NH is high while X is below the
*      high edge, 80 to 97 mV above X.
XMHS NH VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDH NH X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MFS, MSL, MSH, MFD: the flag. A half unit from VBP reaches the diode MFD through MSL (on while
*      NL is low) and MSH (on while NH is high). MFD is the pull-down that needs no core: with no
*      current (window left, core off, VBP at VDD) F falls to VSS, and out_core's AND reads it as
*      not OK.
XMFS S1 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSL S2 NL S1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSH F NH S2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFD F F VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends rc_cell
