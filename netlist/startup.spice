* startup -- enable buffer and gated start-up kick of cgm_bias
*
* EN: weak pull-down (an open pin reads low), inverter 1 gives PD = not EN (drives every block's
* power-down), inverter 2 gives ENI (buffered EN) for the kick's gate.
* Kick: a series NMOS pair SINKS current from VBP's node to VSS (pulling the core's PMOS gates down,
* so the mirror turns on; design-review DR4) only while ENI is high AND KG is high. KG is the output
* of a starved inverter on VBN: a long weak PMOS stack pulls KG up, an NMOS on VBN pulls it down.
* VBN at 0 V (core dead) -> KG at VDD -> kick on; VBN up (core running, 1.09 to 1.21 V over the
* corners, 1.06 to 1.26 V at the crossings) -> KG about 0 V -> kick off (sub-pA). It re-arms when VBN falls with EN high. With EN
* low, ENI is low: the kick cannot fight PD (DR5), and KG has no static path (VBN is held at 0).
* Currents: running about 0.16 uA at tt (the KG pull-up stack; 0.21 uA at ff 125 C), inverters
* leakage only; EN pin pull-down 1.6 uA with EN at 3.3 V (drawn from the EN driver, not VDD).
* EN threshold (PD at VDD/2, the block extracted, 0.1 pF on PD): 0.457 of VDD at tt, 0.450 slow,
* 0.472 fast, EN rising and falling alike (`signoff run signoff/startup.toml`, commit 28337bc).
* Drawn by layout/startup.tcl (doc/startup_layout.md).
* Ports: VDD VSS EN VBN VBP PD
.subckt startup VDD VSS EN VBN VBP PD
* --- EN weak pull-down: three long minimum-width NMOS in series, gates at VDD
XMEN1 EN  VDD E1  VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ W/L 1/143 in all: 1.6 uA at EN = 3.3 V, holds an open pin low
XMEN2 E1  VDD E2  VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMEN3 E2  VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* --- inverter 1: PD = not EN (drives PD of all blocks plus wire, about 0.1 pF)
XMI1P PD  EN  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2:1 P/N, threshold near VDD/2
XMI1N PD  EN  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- inverter 2: ENI = buffered EN, gate of the kick's enable device
XMI2P ENI PD  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one small load: minimum-ish
XMI2N ENI PD  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- VBN sense: starved inverter, KG high only while VBN is below about one NMOS threshold
XMS1  S1  VBN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ three in series, W/L 1/143: 0.16 uA running (Vsg = VDD - VBN)
XMS2  S2  VBN S1  VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ fully on when VBN = 0: KG rises in well under 1 us
XMS3  KG  VBN S2  VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSN  KG  VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks the 0.16 uA from VBN about 0.6 V up: below running VBN at every corner
* --- kick: VBP to VSS while ENI and KG are both high
XMK1  VBP KG  K1  VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 150 uA fully on: pulls VBP (2 pF) down in tens of ns
XMK2  K1  ENI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ EN gate: no kick while PD holds the core off
.ends startup
