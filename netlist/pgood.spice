* pgood -- power-good detector of cgm_bias (hand-written; SKY130 5 V MOS, res_high_po, one MIM cap)
*
* PGOOD = (a) AND (b) AND (c): an NMOS NAND stack pulls the node NG low only when all hold, and a
* core-free pull-up holds NG high otherwise; PGOOD = NOT NG (one ratioed inverter).
*  (a) VDD above threshold: res_high_po divider NDIV = k VDD against VREF, the Vgs of an nfet
*      (W/L 0.4) carrying a 4-unit copy of the core current: 0.97 to 1.03 V over corners and
*      temperature (its overdrive, PTAT at constant gm, offsets Vth). PMOS pair, tail = 4 VBP units.
*      Hysteresis: while NG is high (not good) a switch shorts the divider's bottom segment RC.
*      Thresholds (1 ms ramp up and down, pgood extracted with the core and start-up as schematic
*      fixtures, `signoff sim signoff/pgood.toml pgood_rise --corner tt,slow,fast --at
*      temp=-40,27,125` on the drawing of commit 8351962): rising 2.49 to 2.67 V, falling 2.41 to
*      2.57 V; tt, 27 C 2.60/2.51 V; hysteresis 0.08 to 0.10 V.
*      Fast falls: a capacitor XCFF across the divider's top (0.81 pF, several times NDIV's own
*      capacitance to VSS and the pair) makes NDIV follow a fall at about 0.83 of it (ss, 125 C, 3.0
*      V), not k, so on a supply collapse NDIV crosses VREF early, ahead of the pair's and NG's
*      delay (0.08 us from the crossing to PGOOD low there): on a 1 us fall to 0 V PGOOD is low by
*      VDD = 2.41 V at the worst (trial runs of benches/powercycle.sp on the schematic at slow, tt
*      and fast, at ss, tt and ff at 125 C, 3.0 V and at ff, -40 C, 3.0 V), where without it, and
*      with NG coupled to VDD, PGOOD read high down to VDD = 0.1 V (design notes 65, 66). On a slow
*      ramp the lead is small: under 0.05 V at NDIV on the 10 us ramp (an estimate, R C times the
*      slope).
*  (b) core in regulation: a copy of M1's own current (two M1/8 strips on VBN, mirrored onto OK)
*      against an M1/8 strip on VBN with a res_high_po resistor in its source. The degenerated
*      strip grows more slowly with VBN, so OK is high while the core current is near its
*      constant-gm value and falls below 0.50 (fast) to 0.74 (slow) of it: 0.605 tt, 0.737 slow,
*      0.504 fast, 0.513 at ff with res low, 125 C, 3.0 V and 0.542 at ss with res low, 125 C,
*      3.0 V (the copy current where OK falls, against its running value, VBN ramped down from its
*      running value: `signoff sim signoff/crossings/crossings.toml pgood_ok_trip --corner
*      tt,slow,fast,ff_hot_3v0,ss_rlow_hot`, schematic, commit 02ca47c). (A VBP copy cannot do
*      this: VBP carries M2's current, which follows VBN through M2 and R at any level.)
*      XROK is res_high_po at W 1.41 while the core's R (bm_core XR1) is at W 2.85 (design review
*      R2), for area: at W 2.85 the same 184 kOhm is L 1618.62, a serpentine of about 5,700 um^2
*      against XROK's 1,740 um^2, which would take pgood (7,839 um^2 drawn) over its 10,000 um^2.
*      The width costs the ratio little: the sign-off's res_high_po is one scalable model, the
*      same sheet value and corner spread at every width (width enters by the end resistance and
*      a 0.011 um etch term at ss and ff), and XROK at W 2.85, L 1618.62 reads 0.605, 0.732,
*      0.507, 0.517 and 0.538 in the same run (XROK changed in the working tree only), at most
*      0.005 from the figures above; the kit's per-width models (res_high_po_1p41, _2p85) move
*      R_OK/R by +0.67 / -0.90 % at res high / low with XROK at W 1.41, against +0.12 / -0.16 %
*      at W 2.85 (by their corner terms, not simulated), about 1 % of the trip fraction, whose
*      mismatch sigma is about 5 %.
*  (c) hold-low needing no core: NDIV on a stack NMOS; with (a) and (b) forced true, PGOOD is
*      released from 1.50 V (fast) to 2.46 V (slow), 2.10 V at tt, VDD rising in 1 ms with the
*      core (trial runs on the schematic with the drawn divider: a copy with the gates of (a), (b)
*      and the running checks tied to VDD).
*  VREF and VBN also gate the stack, so a core at zero current (VBP = VDD or VBN = 0, where CO
*  and OK float) reads not-good.
* NG: pulled up by two long pfets with their gates at VSS (1.4 uA at tt when NG is low), and
* nothing else: a capacitor from NG to VDD would drag NG below VSS on a fall and hold the output
* pfet on (design note 65). On a power-up the pull-up keeps NG at VDD from |Vtp| up, before the
* output pfet can conduct; the stack's top devices are long so their leakage (125 C, VDD 0.5 V)
* stays below the pull-up's. PGOOD is low from VDD = 0, also on the power-up after a collapse of
* the supply to 0 V in 1 us (benches/powercycle.sp) or 0.3 us (trial runs): its node is emptied on
* the way down. It is low in the zero-current state and with PD high (PD clamps CO and OK).
* Ports: VDD VSS PD VBN VBP PGOOD (drives 50 fF). Supply current 6.8 uA at tt, 3.3 V (10.1 uA
* at ff, 125 C, 3.6 V; trial runs, the function bench's power-up, schematic); with PD high the
* divider is opened and nothing else is biased. The (b) strips are sized from bm_core's M1 (W=40
* L=20); XROK's width is above. Drawn by layout/pgood.tcl: the resistors' lengths are as
* extracted (doc/pgood_layout.md).
*
.subckt pgood VDD VSS PD VBN VBP PGOOD
* --- VDD divider (res_high_po W=0.35, about 1.3 Mohm: 2.5 uA at 3.3 V; drawn as one serpentine of
* --- 40 legs of 32.89 um, 24 + 15 + 1, tapped at NDIV and NHY) ---
* --- opened by PD, so a disabled macro draws no divider current (EN low: < 1 uA, review DR5) ---
XPDS DTOP PD   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on (Vsg = VDD) while running: a few kOhm against the 1.3 Mohm string, under 10 mV on the thresholds
XRA  DTOP NDIV VSS sky130_fd_pr__res_high_po W=0.35 L=788.19 $ top: k = (RB+RC)/(RA+RB+RC) = VREF/2.5 V when PGOOD is high
XCFF DTOP NDIV sky130_fd_pr__cap_mim_m3_1 W=18 L=22.2 $ 0.81 pF: NDIV follows a fast fall at about 0.83 of it, not k = 0.4 (header, (a)); in trial runs a 14 x 14 um one (0.40 pF) left 0.06 V less margin to 2.2 V, 10 x 10 um 0.17 V less; 18 x 22.2 um to lie between the DTOP and NDIV runs
XRB  NDIV NHY  VSS sky130_fd_pr__res_high_po W=0.35 L=491.01 $ k = RB/(RA+RB) = VREF/2.6 V when RC is shorted (PGOOD low)
XRC  NHY  VSS  VSS sky130_fd_pr__res_high_po W=0.35 L=32.89 $ hysteresis segment, 2.5 % of the string: 0.09 V at tt
XHY  NHY  NG   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts RC while NG is high (not good); under 0.1 % of RC on
* --- reference: Vgs of an nfet at a constant-gm current (4 units), W/L chosen for the least spread:
* --- 0.97 V (ss, 125 C) to 1.03 V (ff, 125 C), 1.00 V at tt
XRFP VREF VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ I_C/11
XRFN VREF VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 0.4 at I_C/11: flattest over corners and temperature (W/L 0.3 and 0.6 spread 2x more)
* --- (a) comparator: PMOS pair, tail = 4 core units (0.9 uA at tt) ---
XT   TS   VBP  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=10 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail: copy of the core current, I_C/11
XPA  NA   NDIV TS  TS  sky130_fd_pr__pfet_g5v0d10v5 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 40 um^2: 1.9 mV Vth sigma each, 2.7 mV for the pair (6.7 mV at VDD, through k = 0.4); body on source: input range down to VDD - 1.3 V
XPB  CO   VREF TS  TS  sky130_fd_pr__pfet_g5v0d10v5 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ reference side
XNA  NA   NA   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load diode
XNB  CO   NA   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load: CO high when NDIV > VREF
XCA  CO   PD   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PD clamp
* --- (b) core in regulation: M1's own current (a VBN copy) against an R-set replica on VBN ---
XOM1 NM   VBN  NM2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two M1/8 strips in series (M1: W=40 L=20): I_1/16, copy ratio within 1.5 % over corners
XOM2 NM2  VBN  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPM  NM   NM   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror diode, 160 um^2: 1 mV Vth sigma (W=4 L=10 put one ss -40 C sample's trip at 1.0 of nominal)
XPO  OK   NM   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 onto OK: sources I_1/16
XON  OK   VBN  NRS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ M1/8 strip with R in its source: sinks less than I_1/16 while VBN is at its constant-gm value
XROK NRS  VSS  VSS sky130_fd_pr__res_high_po W=1.41 L=799.92 $ about 184 kOhm, 21 legs; W 1.41, not the core R's 2.85: at 2.85 it would draw about 5,700 um^2 against 1,740 and take pgood over its 10,000 um^2, while the trip fraction moves by at most 0.005 (header, (b)). OK falls when I_1 < 0.50 (fast) to 0.74 (slow) of the corner's constant-gm current (0.61 tt); set low enough that mismatch (sigma about 5 %) never trips it at nominal
XCB  OK   PD   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PD clamp
* --- NAND stack and its core-free pull-up ---
XU1  NG   VSS  NU  VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=20 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ core-free pull-up, two long pfets in series: 1.4 uA at tt; W 0.84 lifts NG in a fall faster than W 0.42 did (0.17 V more margin to 2.2 V at ss, 125 C, 3.0 V, trial runs)
XU2  NU   VSS  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=20 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSA  NG   CO   S1  VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ (a); W/L 1/4: its leak with CO at 0 (125 C) stays 10x below the pull-up's at VDD 0.5 V
XSB  S1   OK   S2  VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ (b); long for the same reason
XSH  S2   NDIV S3  VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ (c) hold-low: off while NDIV < Vth
XSR  S3   VREF S4  VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ VBP side running (VREF about 1 V; 0 V with VBP at VDD, where CO floats)
XSV  S4   VBN  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VBN side running (about 1.2 V; 0 V at zero current, where OK floats)
* --- output inverter ---
XOP2 PGOOD NG  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak on purpose (W/L 1/19): 50 fF in under 0.1 us, but loses to XON2 by decades below threshold
XON2 PGOOD NG  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stronger than the pfet: low wins where NG is undecided
.ends pgood
