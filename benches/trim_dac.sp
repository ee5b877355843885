* trim_dac bench: the DAC's law as a ratio, on the DAC alone (the sign-off's extracted netlist,
* signoff/trim_dac.toml). Fixtures (schematic): the real core, bm_core with its start-up and the
* top's VBP capacitor, powered up by a 10 us ramp of VDD and EN as the macro's benches do (a bare
* operating point of the core can settle at zero current); and out_core, whose input diode MIN
* takes IREF as in the macro, so the DAC's output sits at the voltage the macro gives it at every
* code (1.1 to 1.6 V over trim), through a 0 V ammeter. out_core's outputs are held at 2.0 V; its
* PGOOD is high from the supply through 1 kOhm and its OUTOK drives 50 fF (the macro's drive and
* load of the diagnostic AND, which IREF does not see).
* The trim pins count through the 64 codes from 40 us, one code each 8 us (pin k a square wave of
* period 2^(k+1) x 8 us, through 1 kOhm as in benches/drive.inc); IREF is read 0.2 us before the
* end of each code. After the largest step (code 31 to 32) IREF settles with a time constant of
* about 0.75 us (schematic, tt): within 2e-5 of its final value 4 us after the step, 1e-7 after 8 us.
* Prints dac_law_pct: the worst over the 64 codes of 100 |R(code)/((60 + code)/60) - 1|, with
* R(code) = IREF(code)/IREF(0); also iref0_ua and iref63_ua, and the worst code. A ratio, not IREF
* against a diode fixture: the core's mirror diode sits at Vsd = Vsg, and channel-length
* modulation puts IREF 1.7 % above I_C/44 (60 + code) at any code, which the ratio cancels.
* A dead core or DAC (IREF at code 0 below 1 uA) prints dac_law_pct = 100.
.include ../netlist/bm_core.spice
.include ../netlist/startup.spice
.include ../netlist/out_core.spice
.include ../netlist/trim_dac.spice
.param tramp=10u tset=40u tcode=8u tr=20n
.csparam tset={tset}
.csparam tcode={tcode}
XSU VDD 0 EN VBN VBP PD startup
XBM VDD 0 PD VBP VBPC VBN VBNC bm_core
* VBP's decoupling as in the top (netlist/cgm_bias.spice)
XCVBP VDD VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=18 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDUT VDD 0 PD VBP VBPC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IREF trim_dac
VM IREF IREFD 0
XOUT VDD 0 PD IREFD VBP OUT1 OUT2 OUT3 OUT4 PGOOD OUTOK out_core
RPG VSUP PGOOD 1k
COK OUTOK 0 50f
VH1 OUT1 0 2.0
VH2 OUT2 0 2.0
VH3 OUT3 0 2.0
VH4 OUT4 0 2.0
* supply through 1 ohm, EN through 1 kOhm
VSUP VSUP 0 PWL(0 0 {tramp} {vdd})
RSUP VSUP VDD 1
VEN ENS 0 PWL(0 0 {tramp} {vdd})
REN ENS EN 1k
* pin k: low for 2^k codes from tset, then high for 2^k codes, and so on: code = (t - tset)/tcode
VT0 T0S 0 PULSE(0 {vdd} {tset+1*tcode} {tr} {tr} {1*tcode-tr} {2*tcode})
VT1 T1S 0 PULSE(0 {vdd} {tset+2*tcode} {tr} {tr} {2*tcode-tr} {4*tcode})
VT2 T2S 0 PULSE(0 {vdd} {tset+4*tcode} {tr} {tr} {4*tcode-tr} {8*tcode})
VT3 T3S 0 PULSE(0 {vdd} {tset+8*tcode} {tr} {tr} {8*tcode-tr} {16*tcode})
VT4 T4S 0 PULSE(0 {vdd} {tset+16*tcode} {tr} {tr} {16*tcode-tr} {32*tcode})
VT5 T5S 0 PULSE(0 {vdd} {tset+32*tcode} {tr} {tr} {32*tcode-tr} {64*tcode})
RT0 T0S TRIM0 1k
RT1 T1S TRIM1 1k
RT2 T2S TRIM2 1k
RT3 T3S TRIM3 1k
RT4 T4S TRIM4 1k
RT5 T5S TRIM5 1k
.save i(vm)
* Gear integration (design note 6); reltol 1e-5 reads every code within 1e-6 of a run at 1e-6
.options method=gear reltol=1e-5 abstol=1e-14
.control
tran 20n 560u 0 200n uic
let ir = vector(64)
let code = 0
while code < 64
  let tread = tset + (code + 1)*tcode - 2e-7
  meas tran ircode find i(vm) at=$&tread
  let ir[code] = ircode
  let code = code + 1
end
let ideal = (60 + vector(64))/60
let err = 100*abs((ir/ir[0])/ideal - 1)
let worst = vecmax(err)
let wcode = 0
let code = 0
while code < 64
  if err[code] = worst
    let wcode = code
  end
  let code = code + 1
end
let i0 = 1e6*ir[0]
let i63 = 1e6*ir[63]
echo "iref0_ua = $&i0"
echo "iref63_ua = $&i63"
echo "worst_code = $&wcode"
if ir[0] < 1e-6
  echo "dac_law_pct = 100"
else
  echo "dac_law_pct = $&worst"
end
.endc
.end
