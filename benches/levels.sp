* cgm_bias input levels: VIH and VIL of each trim pin, and EN's on and off levels, on the macro.
* The whole macro (netlist/cgm_bias.spice over the sign-off's leaves) driven as benches/drive.inc
* drives it (supply through 1 ohm and 5 nH, EN and each TRIM pin through 1 kOhm), each output held
* at 2.0 V through its ammeter. Every run is a transient that powers the macro up first (10 us
* ramp, settled by 50 us): a bare operating point can settle in the core's zero-current state.
*
* Trim pins. The bit's current is the change of the outputs' sum against its pin at 0 V (each
* output follows IREF 1:1, so a quarter of it is IREF's change within the output mirror's ratio).
*   VIH_k: the lowest pin voltage at which bit k carries its full current, the sum within 0.1 % of
*     the bit's current of its value with the pin at VDD; the first exit from that band on a
*     falling sweep of the pin. Taken with the other five pins high (code 63 with the pin high):
*     IREF's node, the switch's source, is then at its highest, so the switch needs the highest
*     gate voltage to carry the bit.
*   VIL_k: the highest pin voltage at which bit k carries none, the sum's change below 0.1 % of one
*     unit (unit = the sum with the pin high / (60 + code)); the first entry above it on a rising
*     sweep. Taken with the other pins low (code 0 with the pin low): the switch's source is then
*     at its lowest, so it starts to conduct at the lowest pin voltage.
* The pin is swept in the transient, not by a DC sweep: a DC sweep of the macro starts from a bare
* operating point, and its points needed gmin stepping (0.3 s each, tt). A sweep reads a level off
* by the gate line's lag (the outputs follow IREF through a 1 us RC), by the gate's coupling into
* IREF and by the switch's drain node, which moves by volts across the knee and takes or gives
* its charge from the bit. So each level is found three times: run 1 sweeps each pin over the
* whole range in tfast (about 7 V/ms); run 2 sweeps a window of wwin around run 1's level (from
* wlead before it) twice, in twin/2 (0.2 V/ms) and in twin (0.1 V/ms). The level printed is the
* slowest sweep's; rate_err_mv is the largest change between run 2's two rates over the twelve
* levels: the error left at the slower rate, if the error falls with the rate.
*
* EN (trim code 32). en_on_v: the lowest EN level that, stepped up from 0 V and held, has the
* outputs' sum within 0.1 % of its value with EN at VDD after ton_dwell (the last 10 us). en_off_v:
* the highest EN level that, stepped down from VDD and held, keeps the sum below 0.1 % of one unit
* (code 32) over the last 20 us of toff_dwell. en_idd_off_v: the highest EN level that, stepped down
* from VDD and held, gives a supply current (outputs excluded) below 1 uA over the last 10 us of
* toff_dwell, the pin table's power-down figure: below en_off_v the outputs are off, but the EN
* input inverter draws shoot-through current until EN is below an NMOS threshold. Each by bisection, 9
* steps between 0 V and VDD, and each printed at the bound that was tested and held (on: the lowest
* level found on; the others: the highest found off), so within VDD / 512 on the safe side. These
* are the outputs' levels, not PD's: between en_off_v and en_on_v the PD inverter is half on and its
* power-down switches fight the core and the start-up kick, so the outputs are neither on nor off
* (the core runs low or oscillates there). An integrator needs EN above en_on_v for the bias and
* below en_idd_off_v for power-down; PD at VDD/2 (benches/en_threshold.sp, the start-up alone) lies
* between them.
*
* Prints vih_trimK_v and vil_trimK_v (K = 0..5), vih_trim_v (the highest VIH) and vil_trim_v (the
* lowest VIL), ibitK_ua (bit K's current with the others high, a quarter of the sum's change) and
* ibitK_units (the same in units: near 1, 2, 4 ... 32, a check of the deck), rate_err_mv, en_on_v,
* en_off_v, en_idd_off_v, and each as a fraction of VDD (en_on_frac ...). A level that is not found
* (the pin already past its criterion where its sweep starts, no crossing in the sweep, a window
* that missed it) prints no figure but a line "no figure: ...", and so do the figures over the bits
* then. Every run checks that the macro runs (each output at least 1 uA and within 10 % of the
* largest, at both held points of each segment), or its segment prints nothing. All is vector
* arithmetic, no .meas (a failed .meas keeps its old value, and each prints a line that reads as a
* figure): a held level is the time average over 10 us (integ of the current masked to the window,
* over integ of the mask), a crossing is interpolated between the two samples that straddle it, and
* the results live in a plot of their own, each set only when found, so no figure comes from an
* earlier sweep.
.include ../netlist/cgm_bias.spice
.param code=32 tramp=10u
.include drive.inc
VSUP VSUP 0 DC {vdd} PWL(0 0 {tramp} {vdd})
VEN ENS 0 DC {vdd} PWL(0 0 {tramp} {vdd})
VH1 OUT1 0 2.0
VH2 OUT2 0 2.0
VH3 OUT3 0 2.0
VH4 OUT4 0 2.0
* KLU: the same figures as the default solver, in half the time; no .noise here
.options klu
.save i(vm1) i(vm2) i(vm3) i(vm4) i(vsup) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(en)
.control
* sweep times (s), the window (V), the largest time step (s) and EN's dwell times (s)
set tfast = 0.5e-3
set twin = 1.2e-3
set wwin = 0.12
set wlead = 0.05
set tmax = 2e-6
set ton_dwell = 100e-6
set toff_dwell = 50e-6
let vddv = @vsup[dc]
set vdd = "$&vddv"
* the results, kept in a plot of their own (a transient makes a new plot): -1 is not found
setplot new
set res = $curplot
let vih = vector(6) * 0 - 1
let vil = vector(6) * 0 - 1
let rate = vector(12) * 0 - 1
* ---------------- trim pins ----------------
* One transient for each base and run: base 1, the others high and pin k falling (VIH); base 0,
* the others low and pin k rising (VIL). Pin k's segment starts at s0 = 50 us + k * seglen with
* the pin at its base level (reference A over s0 + 10 us .. s0 + 20 us). Run 1: from s0 + 20 us
* the pin is swept to the other level in tfast, held 30 us (reference B over its last 10 us) and
* put back in 10 us. Run 2: to the window's start p by s0 + 30 us, held 20 us; swept to q in
* twin/2; back to p in 10 us, held 20 us; swept to q in twin; to the other level in 10 us, held
* 30 us (reference B over its last 10 us); back in 10 us.
foreach base 1 0
  setplot $res
  let coarse = vector(6) * 0 - 1
  let mid = vector(6) * 0 - 1
  let fine = vector(6) * 0 - 1
  let lvl = $base * $vdd
  let oth = (1 - $base) * $vdd
  let sgn = 1 - 2 * $base
  foreach run 1 2
    setplot $res
    if $run eq 1
      let seglen = 60e-6 + $tfast
    else
      let seglen = 130e-6 + 1.5 * $twin
    end
    let tend = 50e-6 + 6 * seglen
    foreach k 0 1 2 3 4 5
      let s0 = 50e-6 + $k * seglen
      let s1 = s0 + 20e-6
      if $run eq 1
        let s2 = s1 + $tfast
        let s3 = s2 + 30e-6
        let s4 = s3 + 10e-6
        alter @vt{$k}[pwl] = [ 0 0 10e-6 $&lvl $&s0 $&lvl $&s1 $&lvl $&s2 $&oth $&s3 $&oth $&s4 $&lvl ]
      else
        * the window: from wlead before run 1's level to wwin - wlead after it, in the sweep's
        * direction; none (p = q) where run 1 found no level
        let p = lvl
        let q = lvl
        if coarse[$k] ge 0
          let p = coarse[$k] - sgn * $wlead
          let q = p + sgn * $wwin
        end
        let p = p * (p ge 0) * (p le $vdd) + $vdd * (p gt $vdd)
        let q = q * (q ge 0) * (q le $vdd) + $vdd * (q gt $vdd)
        let s2 = s1 + 10e-6
        let s3 = s2 + 20e-6
        let s4 = s3 + $twin / 2
        let s5 = s4 + 10e-6
        let s6 = s5 + 20e-6
        let s7 = s6 + $twin
        let s8 = s7 + 10e-6
        let s9 = s8 + 30e-6
        let s10 = s9 + 10e-6
        alter @vt{$k}[pwl] = [ 0 0 10e-6 $&lvl $&s0 $&lvl $&s1 $&lvl $&s2 $&p $&s3 $&p $&s4 $&q $&s5 $&p $&s6 $&p $&s7 $&q $&s8 $&oth $&s9 $&oth $&s10 $&lvl ]
      end
    end
    tran 20n $&tend 0 $tmax uic
    let isum = i(vm1) + i(vm2) + i(vm3) + i(vm4)
    let n = length(isum)
    let ix = vector(n)
    let seglen = {$res}.seglen
    let sgn = {$res}.sgn
    foreach k 0 1 2 3 4 5
      let s0 = 50e-6 + $k * seglen
      let s1 = s0 + 20e-6
      let ra0 = s0 + 10e-6
      let rb1 = s0 + seglen - 10e-6
      let rb0 = rb1 - 10e-6
      let wa = (time ge ra0) * (time le s1)
      let wb = (time ge rb0) * (time le rb1)
      let g = integ(isum * wa)
      let refa = g[n - 1] / vecmax(integ(wa))
      let g = integ(isum * wb)
      let refb = g[n - 1] / vecmax(integ(wb))
      * the macro runs: each output at least 1 uA, and within 10 % of the largest, at A and at B
      let running = 1
      foreach r 0 1
        let wr = wa * (1 - $r) + wb * $r
        let tw = vecmax(integ(wr))
        let g = integ(i(vm1) * wr)
        let o1 = g[n - 1] / tw
        let g = integ(i(vm2) * wr)
        let o2 = g[n - 1] / tw
        let g = integ(i(vm3) * wr)
        let o3 = g[n - 1] / tw
        let g = integ(i(vm4) * wr)
        let o4 = g[n - 1] / tw
        let omin = o1
        let omin = omin * (omin le o2) + o2 * (o2 lt omin)
        let omin = omin * (omin le o3) + o3 * (o3 lt omin)
        let omin = omin * (omin le o4) + o4 * (o4 lt omin)
        let omax = o1
        let omax = omax * (omax ge o2) + o2 * (o2 gt omax)
        let omax = omax * (omax ge o3) + o3 * (o3 gt omax)
        let omax = omax * (omax ge o4) + o4 * (o4 gt omax)
        let running = running * (omin ge 1e-6) * (omin ge 0.9 * omax)
      end
      * base 1: full = A, none = B; base 0: none = A, full = B
      let ifull = $base * refa + (1 - $base) * refb
      let inone = $base * refb + (1 - $base) * refa
      let ibit = ifull - inone
      let unit = ifull / (60 + $base * 63 + (1 - $base) * 2^$k)
      if $base eq 1
        let y = abs(isum - ifull) - 1e-3 * ibit
      else
        let y = (isum - inone) - 1e-3 * unit
      end
      if $run eq 1
        if $base eq 1
          if running
            let ibua = 1e6 * ibit / 4
            let ibun = ibit / unit
            echo "ibit{$k}_ua = $&ibua"
            echo "ibit{$k}_units = $&ibun"
          else
            echo "no figure: ibit{$k}, the macro not running (outputs $&omin to $&omax A)"
          end
        end
      end
      * each sweep of the segment: the first sample with y >= 0 after one below it in the same
      * sweep; the level interpolated between the two
      let x = v(trim{$k})
      set sweeps = ( 1 2 )
      if $run eq 1
        set sweeps = 1
      end
      foreach sw $sweeps
        let found = running * (ibit gt 0)
        if $run eq 1
          let w0 = s1
          let w1 = s1 + $tfast
        else
          let found = found * ({$res}.coarse[$k] ge 0)
          let w0 = s0 + 50e-6
          let w1 = w0 + $twin / 2
          if $sw eq 2
            let w0 = w1 + 30e-6
            let w1 = w0 + $twin
          end
        end
        let w = (time ge w0) * (time le w1)
        let hit = w * (y ge 0)
        let j = vecmin(ix + n * (1 - hit))
        let jw = vecmin(ix + n * (1 - w))
        let found = found * (j lt n) * (j gt jw)
        if found
          let j1 = j - 1
          let lev = x[$&j1] + (x[$&j] - x[$&j1]) * (0 - y[$&j1]) / (y[$&j] - y[$&j1])
          if $run eq 1
            let {$res}.coarse[$k] = lev
          else
            if $sw eq 1
              let {$res}.mid[$k] = lev
            else
              let {$res}.fine[$k] = lev
            end
          end
        end
      end
    end
  end
  * each pin's level from the slower window sweep; the change from the faster one
  setplot $res
  foreach k 0 1 2 3 4 5
    if fine[$k] ge 0
      let lev = fine[$k]
      if $base eq 1
        echo "vih_trim{$k}_v = $&lev"
        let vih[$k] = lev
      else
        echo "vil_trim{$k}_v = $&lev"
        let vil[$k] = lev
      end
      if mid[$k] ge 0
        let rate[$k + 6 * $base] = 1000 * abs(mid[$k] - fine[$k])
      end
    else
      if $base eq 1
        echo "no figure: vih_trim{$k}, not found in its sweeps"
      else
        echo "no figure: vil_trim{$k}, not found in its sweeps"
      end
    end
  end
end
setplot $res
if (vecmin(vih) ge 0) and (vecmin(vil) ge 0) and (vecmin(rate) ge 0)
  let vihmax = vecmax(vih)
  let vilmin = vecmin(vil)
  let ratemax = vecmax(rate)
  echo "vih_trim_v = $&vihmax"
  echo "vil_trim_v = $&vilmin"
  echo "rate_err_mv = $&ratemax"
else
  echo "no figure: vih_trim_v, vil_trim_v, rate_err_mv (a level not found)"
end
* ---------------- EN ----------------
* the trim pins at code 32 (TRIM5 high), rising with the supply
alter @vt0[pwl] = [ 0 0 10e-6 0 ]
alter @vt1[pwl] = [ 0 0 10e-6 0 ]
alter @vt2[pwl] = [ 0 0 10e-6 0 ]
alter @vt3[pwl] = [ 0 0 10e-6 0 ]
alter @vt4[pwl] = [ 0 0 10e-6 0 ]
alter @vt5[pwl] = [ 0 0 10e-6 $vdd ]
* mode 1 (on): EN low through the power-up, stepped up to the level at 50 us and held ton_dwell.
* mode 0 (off) and mode 2 (low supply current): EN high through the power-up, stepped down to
* the level and held toff_dwell. Trial 0, at VDD in mode 1, is the reference: the sum with EN at
* VDD. Trial 1 is at 0 V (on must fail there, off and low supply current must hold); trials 2 to
* 10 bisect between 0 V and VDD.
let ion = -1
foreach mode 1 0 2
  setplot $res
  let on = 1 * ($mode eq 1)
  let ok = 1
  let lo = 0
  let hi = $vdd
  foreach trial 0 1 2 3 4 5 6 7 8 9 10
    * (trial 0 in mode 1 only)
    if ($trial ne 0) or ($mode eq 1)
      setplot $res
      let lev = (lo + hi) / 2
      if $trial eq 0
        let lev = $vdd
      end
      if $trial eq 1
        let lev = 0
      end
      let a = (1 - on) * $vdd
      let td = 50e-6 + on * $ton_dwell + (1 - on) * $toff_dwell
      let te = td - 10e-6
      let tx = td - 20e-6
      alter @ven[pwl] = [ 0 0 10e-6 $&a 50e-6 $&a 50.1e-6 $&lev $&td $&lev ]
      tran 20n $&td 0 $tmax uic
      let isum = i(vm1) + i(vm2) + i(vm3) + i(vm4)
      let aisum = abs(isum)
      let n = length(isum)
      let te = {$res}.te
      let tx = {$res}.tx
      let td = {$res}.td
      let we = (time ge te) * (time le td)
      let wx = (time ge tx) * (time le td)
      let tw = vecmax(integ(we))
      let g = integ(isum * we)
      let iend = g[n - 1] / tw
      let ipeak = vecmax(aisum * wx)
      * the supply current: VSUP's, sourced (negative), outputs excluded (they sink from OUTk)
      let g = integ(-i(vsup) * we)
      let idd = g[n - 1] / tw
      if $trial eq 0
        let g = integ(i(vm1) * we)
        let o1 = g[n - 1] / tw
        let g = integ(i(vm2) * we)
        let o2 = g[n - 1] / tw
        let g = integ(i(vm3) * we)
        let o3 = g[n - 1] / tw
        let g = integ(i(vm4) * we)
        let o4 = g[n - 1] / tw
        let omin = o1
        let omin = omin * (omin le o2) + o2 * (o2 lt omin)
        let omin = omin * (omin le o3) + o3 * (o3 lt omin)
        let omin = omin * (omin le o4) + o4 * (o4 lt omin)
        let omax = o1
        let omax = omax * (omax ge o2) + o2 * (o2 gt omax)
        let omax = omax * (omax ge o3) + o3 * (o3 gt omax)
        let omax = omax * (omax ge o4) + o4 * (o4 gt omax)
        if (omin ge 1e-6) and (omin ge 0.9 * omax)
          let {$res}.ion = iend
        end
      else
        let ion = {$res}.ion
        let on = {$res}.on
        * on: within 0.1 % of the sum with EN at VDD; off: below 0.1 % of one unit (code 32);
        * low supply current: below 1 uA (the power-down figure of the pin table)
        let good = abs(iend - ion) le (1e-3 * ion)
        if $mode eq 0
          let good = ipeak le (1e-3 * ion / 92)
        end
        if $mode eq 2
          let good = idd le 1e-6
        end
        if $trial eq 1
          if (good eq on) or (ion lt 0)
            let {$res}.ok = 0
          end
        else
          * on: a level that passes bounds the level from above; the others: from below
          if good eq on
            let {$res}.hi = {$res}.lev
          else
            let {$res}.lo = {$res}.lev
          end
        end
      end
    end
  end
  setplot $res
  if (ok eq 1) and (ion gt 0)
    let lev = on * hi + (1 - on) * lo
    let frac = lev / $vdd
    if $mode eq 1
      echo "en_on_v = $&lev"
      echo "en_on_frac = $&frac"
    end
    if $mode eq 0
      echo "en_off_v = $&lev"
      echo "en_off_frac = $&frac"
    end
    if $mode eq 2
      echo "en_idd_off_v = $&lev"
      echo "en_idd_off_frac = $&frac"
    end
  else
    if $mode eq 1
      echo "no figure: en_on (the macro not running with EN at VDD, or on with EN at 0 V)"
    end
    if $mode eq 0
      echo "no figure: en_off (the macro not running with EN at VDD, or not off with EN at 0 V)"
    end
    if $mode eq 2
      echo "no figure: en_idd_off (the macro not running with EN at VDD, or the supply current not below 1 uA with EN at 0 V)"
    end
  end
end
.endc
.end
