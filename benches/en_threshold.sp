* startup alone: the EN threshold. VDD at the corner's supply; EN from a source through 1 kOhm
* (as benches/drive.inc drives the pin) rises from 0 to VDD in 100 us and falls back in 100 us;
* PD carries 0.1 pF, about the PD inputs of the blocks it drives and their wiring. VBN is held at
* 1.1 V (the core running, so KG is low and the kick is off) and VBP at VDD - 1.3 V. Prints en_frac
* twice: EN / VDD where PD crosses VDD/2, first with EN rising (PD falling), then with EN falling.
.include ../netlist/startup.spice
XDUT VDD 0 EN VBN VBP PD startup
VSUP VDD 0 {vdd}
VENS ENS 0 PWL(0 0 100u {vdd} 200u 0)
REN ENS EN 1k
VVBN VBN 0 1.1
VVBP VBP 0 {vdd - 1.3}
CPD PD 0 0.1p
EHALF HALF 0 VDD 0 0.5
BFR FR 0 V = v(en)/v(vdd)
.save v(en) v(pd) v(half) v(fr)
.control
tran 20n 200u 0 50n
meas tran fr_rise find v(fr) when v(pd)=v(half) fall=1
meas tran fr_fall find v(fr) when v(pd)=v(half) rise=1
echo "en_frac = $&fr_rise"
echo "en_frac = $&fr_fall"
.endc
.end
