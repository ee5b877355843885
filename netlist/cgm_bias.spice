* cgm_bias -- trimmed constant-gm bias macro, top level (hand-written).
* Four 20 uA regulated-cascode sinks IOUT1..4, enable EN, static trim pins TRIM0..5 (code =
* TRIM5..TRIM0, 32 untrimmed), power-good PGOOD. SKY130, 5 V g5v0d10v5 MOS, res_high_po.
*
*   EN -> startup -PD-> bm_core -VBP,VBPC-> trim_dac -IREF-> out_core -> IOUT1..4
*                        bm_core -VBN,VBP-> pgood -> PGOOD -> out_core -> OUTOK
*
* The leaf blocks are their own files in this folder; the benches .include this file, and the
* sign-off supplies the leaf blocks (each one's drawing extracted, in signoff/cgm_bias.toml).
* Drawn: layout/cgm_bias.tcl places the five drawn blocks and draws the top (its wires and XCVBP).
* signoff/cgm_bias_macro.toml extracts the whole drawing flat; its LVS reads this file without
* the marked wire-load section (build/layout/cgm_bias_lvs.spice, written by make layout), since
* LVS refuses ideal capacitors.

* OUTOK (last port): the diagnostic flag from out_core, high while every output regulates
* (PGOOD AND the four cells' windows; doc/datasheet.md, "Diagnostic mode").

.subckt cgm_bias VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IOUT1 IOUT2 IOUT3 IOUT4 PGOOD OUTOK
XSU  VDD VSS EN VBN VBP PD startup
XBM  VDD VSS PD VBP VBPC VBN VBNC bm_core
XDAC VDD VSS PD VBP VBPC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IREF trim_dac
XOUT VDD VSS PD IREF VBP IOUT1 IOUT2 IOUT3 IOUT4 PGOOD OUTOK out_core
XPG  VDD VSS PD VBN VBP PGOOD pgood

* VBP decoupled to VDD, so every PMOS source of the macro sees no Vsg ripple from VDD
* (plan: about 2 pF). pfet used as a capacitor, gate on VBP, channel inverted whenever the core
* runs: Vsg 1.32 / 1.34 / 1.35 V against |Vth| 1.02 / 1.18 / 0.79 V, Cgg 0.84 / 0.76 / 0.90 pF
* each, 1.5 to 1.8 pF for the two (tt / slow / fast; the psrr deck's power-up at code 32 on the
* whole macro drawn and extracted, the drawing of a92ddf4, trial runs). Drawn by
* layout/cgm_bias.tcl as two W 20 L 18 pfets, each in its n-tap ring.
XCVBP VDD VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=18 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* --- wire loads (the top's share of each net between the blocks, from the drawn macro: the whole
* --- macro extracted flat less the blocks' own extractions, `make wire-loads` on 73722e4; the
* --- part to VDD apart, every other coupling lumped to VSS; VBN's 0.04 fF to VDD and VBNC, which
* --- the top does not wire, left out) ---
CWVBP   VBP  VSS 65.7f
CWVBPV  VBP  VDD 21.6f
CWVBPC  VBPC VSS 19.5f
CWVBPCV VBPC VDD 0.83f
CWVBN   VBN  VSS 17.5f
CWPD    PD   VSS 58.0f
CWPDV   PD   VDD 4.35f
CWIREF  IREF VSS 8.02f
CWIREFV IREF VDD 1.16f
CWPG    PGOOD VSS 17.3f
CWPGV   PGOOD VDD 4.91f
.ends cgm_bias
