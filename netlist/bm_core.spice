* bm_core -- cascoded constant-gm (beta-multiplier) core of cgm_bias
*
* M1 (W/L = 2, diode through its NMOS cascode) and M2 (4 x W/L) share the gate VBN; R in M2's source
* sets gm(M1) = 2 (1 - 1/sqrt(K)) / R = 1/R (K = 4), so the core current is
*   I_C = 2 (1 - 1/sqrt(K))^2 / (mu Cox (W/L) R^2) = 1/(2 mu Cox (W/L) R^2)
* and rises with T (mu falls). The built sizes (W/L = 2, R = 12.2 kOhm, I_C = 9.80 uA at tt) put
* mu Cox at about 170 uA/V^2 by this law.
* PMOS mirror 1:1, 44 unit pfets W=1 L=10 a side (the project's unit): any unit with its gate on VBP
* and source on VDD carries I_u = I_C/44. Branch 1 (M1) has a PMOS cascode on VBPC so its mirror
* device sits at the same Vsd as every cascoded unit elsewhere (trim_dac, pgood, out_core): I_u is
* referred to it. Branch 2 (M2, R) holds the PMOS diode VBP at the mirror's own drain (a diode taken
* through a cascode has no headroom at ff, 125 C: Vth_p < 2 Vdsat + 0.2 V there).
* Cascode biases (wide-swing, own branches, 3 x I_C/4):
*   VBNC: 11 units from VBP into a long NMOS diode -> M1/M2 drains 0.13 to 0.43 V above the knee.
*   VBPC: self-cascode replica (triode MPA under 11 unit cascodes MDP) -> a unit under a unit
*         cascode sits 0.22 V above its knee at tt (0.13 to 0.37 V over corners and crossings).
*         Its sink MNB is a 1:1 mirror of a wide NMOS diode (MNBD) fed by 11 VBP units, so its
*         Vdsat is 0.14 V at most. A sink gated by VBN (an M1 copy) has M1's own overdrive, up
*         to 0.47 V hot with low resistors, while VDD - VBPC = Vsd(unit) + Vsg(cascode) leaves
*         VBPC at 0.3 to 0.5 V at 3.0 V there: such a sink sat 0.07 V (ff, res low, 125 C) and
*         -0.07 V (ss, res low, 125 C) from its knee. MNB keeps 0.20 V or more at every corner
*         and crossing (doc/crossings.md).
* Start: the startup block's kick pulls VBP down; the 11 units of MPN then drive MNB, MSD drags
* VBPC down with VBP, and the MNS stack (on VBNC, which the kick brings up) pulls it as well, so
* MPC1 conducts and VBN rises (with VBPC at VDD the core stays dead).
* PD high: VBP to VDD; VBN, VBNC and VBPC to VSS, replica branch opened (every branch off, nodes
* defined; VBPC low lets the core restart on an EN edge without waiting for VBPC to slew).
* PD low: runs.
* Currents at tt, 27 C, 3.3 V: I_C = 9.80 uA a branch (M1 branch), 27.5 uA in all; about 0.5 nA off.
* I_C: 5.5 uA (ss -40 C 3.0 V) to 19.1 uA (ff 125 C 3.6 V), 5.35 to 19.8 uA at the crossings;
* +0.46 %/K at 27 C; drop-out (I_C 90 % of its value, VDD falling in 1 ms) 1.64 V (ss -40 C) to
* 2.04 V (ff 125 C), 2.19 V at ss with res low, 125 C.
* Untrimmed current sigma (mismatch): 2 sigma(dVth(M1,M2))/V_R = 0.54 %, 3 x the PMOS mirror's
* ratio error, 0.84 % for each of MP1 and MP2, and R's own 2 sigma(R)/R = 0.25 %: about 1.3 % in all
* by these terms. Measured at tt over 60 samples (the crossings configuration's core_sigma row,
* M1's current): 1.51 % with R at W = 1.41; 1.42 % at W = 2.85 (trial runs of that bench with
* one group's mismatch removed at a time: mirror 1.35 %, R 0.51 % then, M1/M2 0.58 %).
* Drawn by layout/bm_core.tcl (doc/bm_core_layout.md): its wiring comes from the extraction, so
* this file holds devices only. There MNBD and MNB are two fingers of W 20 each, the PMOS groups
* separate W 1 units (MP1 and MP2 interdigitated by columns), R a four-leg serpentine.
* Ports: VDD VSS PD VBP VBPC VBN VBNC
.subckt bm_core VDD VSS PD VBP VBPC VBN VBNC
* --- core, branch 1: unit mirror, unit cascode, NMOS cascode, M1 diode (gate VBN at the cascode drain)
XMP1  P1  VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=44 mult=44 $ 440 um^2 at gm/Id 5: sigma(Vth) 0.57 mV, 0.84 % of I_C each (K = 4 loop gains a ratio error x3); 44 x I_u
XMPC1 VBN VBPC P1  VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=44 mult=44 $ unit cascode: MP1 at the same Vsd as the cascoded units outside
XMNC1 VBN VBNC N1  VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide: Vdsat 0.12 V, keeps VBN - N1 >= Vdsat + 0.17 V at ff 125 C (0.14 V at ss, res low, 125 C)
XM1   N1  VBN  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 800 um^2, W/L 2: V_R = 0.12 V; M1/M2 term 2 x 8.2 mV sqrt(1/800 + 1/3200) / V_R = 0.54 %; VBN 1.1 V (W/L 1 gave 1.5 V at ff 125 C: drop-out 2.3 V)
* --- core, branch 2: PMOS diode (VBP), NMOS cascode, M2 = 4 x M1, R
XMP2  VBP VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=44 mult=44 $ mirror diode, 1:1 with MP1; Vsd = Vsg (+1.7 % CLM, fixed, absorbed by R)
XMNC2 VBP VBNC N2  VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as MNC1: N2 = N1, shields M2 from VBP's swing
XM2   N2  VBN  S2  VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=4 mult=4 $ K = 4 copies of M1 (one centroid): 3200 um^2
XR1   S2  VSS  VSS sky130_fd_pr__res_high_po W=2.85 L=105.84 $ about 12.2 kOhm: I_C = 9.80 uA at tt 27 C, 20.48 uA an output at code 32 when tuned (20.46 with out_core and this block extracted: function bench at tt on e0f6e3f; 0.1 um = 0.18 %), V_R = 0.12 V. Centred so that the trim's crossings keep 3 codes to each end over 20 samples (ss res low: codes 4 to 7; ff res high: 52 to 59; 20.80 uA left 2). W = 2.85 (a standard width), not 1.41: its own mismatch moves I_C by 2 sigma(R)/R = 0.25 %, against 0.51 %, which took the core's sigma over the plan's 1.5 %. Drawn: extracted as sky130_fd_pr__res_high_po_2p85, l = 105.85 (the leg's grid gives 0.02 um steps): M1's current 9.7953 uA against 9.7971 schematic at tt, -0.018 % (core_start bench at tt on e0f6e3f, extracted and schematic)
* --- VBNC bias: 11 units from VBP (I_C/4) into a long NMOS diode
XMPB  VBNC VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=11 mult=11 $ I_C/4 = 2.5 uA; on as soon as the kick pulls VBP
XMDN  VBNC VBNC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=9.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 1/9.5: VBNC 1.58 V at tt; splits the margin of M1/M2 (0.15 V ss -40 C) and MNC1 (0.17 V ff 125 C)
* --- VBPC bias: self-cascode replica (MPA in triode under MDP), sunk by MNB, a mirror of 11 units
XMPN  NBN  VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=11 mult=11 $ 11 units: I_C/4 into MNBD; on as soon as the kick pulls VBP (start)
XMNBD NBN  NBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ W/L 8 at I_C/4: 16 x below M1's current density, Vdsat 0.14 V at most (M1's: 0.47 V at ss res low 125 C); 200 um^2: about 1 % current sigma, under 10 mV on VBPC
XMNB  VBPC NBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ the sink, 1:1 with MNBD: I_C/4 (+4 to 5 % from the units' Vsd and its own Vds); 0.20 V above its knee at ss res low 125 C 3.0 V, 0.39 V at ff 125 C 3.0 V
XMSD  VBPC VBPC VBP VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start: VBPC follows the kicked VBP down (<= VBP + Vth_n) so MPC1 conducts; running VBPC < VBP: off
XMNS1 VBPC VBNC BS1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ start assist (3 in series, W/L 1/143, 0.23 uA at tt, part of the replica's
XMNS2 BS1  VBNC BS2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ current when running): VBNC comes up with the kick (VBN does not), so VBPC goes
XMNS3 BS2  VBNC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ below VBP + Vth_n and MPC1 conducts. Needed while the sink hung on VBN; with MNB fed from VBP, MSD and this stack are a second start path (trial power-ups without both started at tt, ss -40 C, ff 125 C)
XMPA  PA  VBPC PS VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4.9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, replicates a unit's Vsd: unit 0.22 V above its knee at tt, 0.14 V at ss -40 C, 0.37 V at ff 125 C (0.13 V at ff, res high, -40 C)
XMDP  VBPC VBPC PA VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=11 mult=11 $ unit cascodes at unit density: track the cascode's Vsg and body effect
XMPS  PS  PD  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens the replica branch when PD is high (VBPC is held at VSS then); drop 2 mV
* --- power down: PD high -> PDB low
XMIP  PDB PD   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static inverter, no standing current
XMIN  PDB PD   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPDP VBP PDB  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VBP to VDD: all mirrors off (10 kOhm on, fast against 2 pF)
XMNDN VBN PD   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VBN to VSS
XMNDC VBNC PD  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS cascodes off
XMPDC VBPC PD  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VBPC to VSS: PMOS cascodes fully on, so an EN edge restarts at once (units off by VBP)
.ends bm_core
