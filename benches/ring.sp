drumbeat-ring ring bench: bias + replica + ring, every band over the control window
* Runs with: python3 benches/run_deck.py benches/ring.sp --corner tt|ss|ff
*
* bias, replica and ring as transistors (the ring with its wire-load capacitors),
* each output loaded by 10 fF for its phase buffer (here, not in the cell). For
* every band code 0..31 and five vctrl points spread evenly over the control
* window 0.45 V .. vdd-0.45 V, one short transient started from a kicked state
* (.ic) measures the frequency over 8 periods after skipping 3. Prints:
*   f_min_mhz, f_max_mhz          lowest of the slowest band, highest of the fastest
*   overlap_min_pct               min over adjacent bands of (top(slower) - bottom(faster)) / top(slower)
*   kvco_min/max_mhz_per_v        least and greatest local slope over every band and step (> 0 wanted)
*   monotonic_errors              count of steps where a higher vctrl is not faster (every
*                                 band at 5 points, and bands 0, 15, 31 at 13 points)
*   bank_span                     f_max / f_min
*   band_800, band_400            band whose centre (vctrl = vdd/2) is nearest 800 / 400 MHz
*   kvco_800_mhz_per_v            slope at the centre of band_800
*   ring_power_mw                 ring + replica from vdd at band_800, centre
* and the frequency table as '* code' lines. A measure that fails prints a failing value.
.include header.spice
.include cells.spice

* ring and replica on their own supply source (for their power), bias on another
vddr vddr 0 {vdd}
vddb vddb 0 {vdd}
ven en 0 {vdd}
vctl vctrl 0 {vdd/2}
xbias vddb 0 en ib_cp ib_rep bias
* the pump's diode for ib_cp, as the charge pump has it (the bias sees its load)
xmcp ib_cp ib_cp vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=1
xrep vddr 0 vctrl ib_rep vbp vbn replica
xring vddr 0 vbp vbn b0 b1 b2 b3 b4 o0p o0n o1p o1n o2p o2n o3p o3n ring
* band code
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
* phase buffer inputs, about 10 fF on each output
cl0p o0p 0 10f
cl0n o0n 0 10f
cl1p o1p 0 10f
cl1n o1n 0 10f
cl2p o2p 0 10f
cl2n o2n 0 10f
cl3p o3p 0 10f
cl3n o3n 0 10f
* kick: a state that is not an equilibrium, so the ring starts at once
.ic v(o0p)=1.6 v(o0n)=1.2 v(o1p)=1.6 v(o1n)=1.2 v(o2p)=1.2 v(o2n)=1.6 v(o3p)=1.2 v(o3n)=1.6

.option noinit
.control
set num_threads=1
op
let vdd_ = v(vddr)
set vddval = $&vdd_
destroy all
setplot new
set res = $curplot
let vdd_ = $vddval
let nv = 5
let nc = 32
let fr = vector(160) * 0
let pw = vector(160) * 0
let vcs = vector(5) * 0
let dv = (vdd_ - 0.9) / 4
let j = 0
while j < nv
  let vcs[j] = 0.45 + j * dv
  let j = j + 1
end
let fest = 0.6e9
let c = 0
while c < nc
  let b0 = c - 2 * floor(c / 2)
  let b1 = floor(c / 2) - 2 * floor(c / 4)
  let b2 = floor(c / 4) - 2 * floor(c / 8)
  let b3 = floor(c / 8) - 2 * floor(c / 16)
  let b4 = floor(c / 16)
  let v0 = b0 * vdd_
  let v1 = b1 * vdd_
  let v2 = b2 * vdd_
  let v3 = b3 * vdd_
  let v4 = b4 * vdd_
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  alter vb3 dc = $&v3
  alter vb4 dc = $&v4
  let j = 0
  while j < nv
    let vc = vcs[j]
    alter vctl dc = $&vc
    let try = 0
    let fgot = 0
    let pgot = 0
    while try < 2
      * 3 periods skipped + 8 measured + margin; at least about 50 steps a period
      let tstop = 17 / fest * (1 + 1.5 * try)
      let tstep = 1 / (fest * 70)
      set tsv = $&tstop
      set tss = $&tstep
      tran $tss $tsv 0 $tss
      * in the transient's plot: measure, and pass the results out as text
      set tp = $curplot
      set okv = 0
      set fv = 0
      set pv = 0
      let t1 = -1
      let t2 = -1
      meas tran t1 when v(o0p)=v(o0n) rise=3
      meas tran t2 when v(o0p)=v(o0n) rise=11
      if t1 > 0
        if t2 > t1
          set okv = 1
        end
      end
      if $okv > 0
        set t1v = $&t1
        set t2v = $&t2
        let iavg = 1
        meas tran iavg avg i(vddr) from=$t1v to=$t2v
        let fg = 8 / (t2 - t1)
        let pg = -iavg * $vddval * 1e3
        set fv = $&fg
        set pv = $&pg
      end
      setplot $res
      destroy $tp
      if $okv > 0
        let fgot = $fv
        let pgot = $pv
        let try = 2
      else
        let try = try + 1
        let fest = fest / 2.5
      end
    end
    let k = c * nv + j
    let fr[k] = fgot / 1e6
    let pw[k] = pgot
    if fgot > 0
      let fest = fgot
    end
    let j = j + 1
  end
  * next band is slower: start its first point from this band's bottom
  let fest = fr[c * nv] * 1e6 * 0.85
  if fest < 1e8
    let fest = 1e8
  end
  let c = c + 1
end

* ---- fine sweep of three bands (0, 15, 31): 13 points over the window, for monotonicity ----
let nf = 13
let dvf = (vdd_ - 0.9) / (nf - 1)
let fine = vector(39) * 0
let fb = vector(3)
let fb[0] = 0
let fb[1] = 15
let fb[2] = 31
let m = 0
while m < 3
  let c = fb[m]
  let b0 = c - 2 * floor(c / 2)
  let b1 = floor(c / 2) - 2 * floor(c / 4)
  let b2 = floor(c / 4) - 2 * floor(c / 8)
  let b3 = floor(c / 8) - 2 * floor(c / 16)
  let b4 = floor(c / 16)
  let v0 = b0 * vdd_
  let v1 = b1 * vdd_
  let v2 = b2 * vdd_
  let v3 = b3 * vdd_
  let v4 = b4 * vdd_
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  alter vb3 dc = $&v3
  alter vb4 dc = $&v4
  let fest = fr[c * nv] * 1e6
  let j = 0
  while j < nf
    let vc = 0.45 + j * dvf
    alter vctl dc = $&vc
    let tstop = 17 / fest
    let tstep = 1 / (fest * 70)
    set tsv = $&tstop
    set tss = $&tstep
    tran $tss $tsv 0 $tss
    set tp = $curplot
    set fv = 0
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(o0p)=v(o0n) rise=3
    meas tran t2 when v(o0p)=v(o0n) rise=11
    if t1 > 0
      if t2 > t1
        let fg = 8 / (t2 - t1)
        set fv = $&fg
      end
    end
    setplot $res
    destroy $tp
    let fine[m * nf + j] = $fv / 1e6
    let j = j + 1
  end
  let m = m + 1
end

* ---- figures ----
let failed = 0
let fmin = 1e12
let fmax = 0
let k = 0
while k < nc * nv
  if fr[k] <= 0
    let failed = failed + 1
  end
  if fr[k] < fmin
    let fmin = fr[k]
  end
  if fr[k] > fmax
    let fmax = fr[k]
  end
  let k = k + 1
end
* band tops and bottoms, overlap between adjacent bands
let top = vector(32) * 0
let bot = vector(32) * 0
let c = 0
while c < nc
  let top[c] = fr[c * nv]
  let bot[c] = fr[c * nv]
  let j = 1
  while j < nv
    let k = c * nv + j
    if fr[k] > top[c]
      let top[c] = fr[k]
    end
    if fr[k] < bot[c]
      let bot[c] = fr[k]
    end
    let j = j + 1
  end
  let c = c + 1
end
let ovmin = 1e3
let c = 0
while c < nc - 1
  let ov = -100
  if top[c + 1] > 0
    let ov = (top[c + 1] - bot[c]) / top[c + 1] * 100
  end
  if ov < ovmin
    let ovmin = ov
  end
  let c = c + 1
end
* local gain over every step of every band, and monotonicity
let kmin = 1e6
let kmax = -1e6
let monerr = 0
let c = 0
while c < nc
  let j = 0
  while j < nv - 1
    let k = c * nv + j
    let s = (fr[k + 1] - fr[k]) / dv
    if s < kmin
      let kmin = s
    end
    if s > kmax
      let kmax = s
    end
    if s <= 0
      let monerr = monerr + 1
    end
    let j = j + 1
  end
  let c = c + 1
end
let m = 0
while m < 3
  let j = 0
  while j < nf
    let k = m * nf + j
    if fine[k] <= 0
      let failed = failed + 1
    end
    if j > 0
      if fine[k] <= fine[k - 1]
        let monerr = monerr + 1
      end
    end
    let j = j + 1
  end
  let m = m + 1
end
* bands whose centre is nearest 800 and 400 MHz
let b800 = 0
let b400 = 0
let d800 = 1e9
let d400 = 1e9
let c = 0
while c < nc
  let fc = fr[c * nv + 2]
  if abs(fc - 800) < d800
    let d800 = abs(fc - 800)
    let b800 = c
  end
  if abs(fc - 400) < d400
    let d400 = abs(fc - 400)
    let b400 = c
  end
  let c = c + 1
end
let k8 = b800 * nv
let kv800 = (fr[k8 + 3] - fr[k8 + 1]) / (2 * dv)
let p800 = pw[k8 + 2]
let span = 0
if fmin > 0
  let span = fmax / fmin
end
if failed > 0
  let fmin = 1e6
  let fmax = 0
  let ovmin = -100
  let kmin = -1e6
  let monerr = 999
  let span = 0
  let p800 = 1e3
end
if ovmin > 999
  let ovmin = -100
end

echo "* frequency table, MHz: code, f at vctrl = 0.45, 0.45+dv, vdd/2, vdd/2+dv, vdd-0.45 (dv = $&dv V)"
let c = 0
while c < nc
  let k = c * nv
  let f0 = fr[k]
  let f1 = fr[k + 1]
  let f2 = fr[k + 2]
  let f3 = fr[k + 3]
  let f4 = fr[k + 4]
  let pp = pw[k + 2]
  echo "* code $&c : $&f0 $&f1 $&f2 $&f3 $&f4  (ring+replica $&pp mW at vdd/2)"
  let c = c + 1
end
echo "* fine sweep, MHz, vctrl from 0.45 to vdd-0.45 in 12 steps of $&dvf V:"
let m = 0
while m < 3
  let c = fb[m]
  let k = m * nf
  let f0 = fine[k]
  let f1 = fine[k + 1]
  let f2 = fine[k + 2]
  let f3 = fine[k + 3]
  let f4 = fine[k + 4]
  let f5 = fine[k + 5]
  let f6 = fine[k + 6]
  let f7 = fine[k + 7]
  let f8 = fine[k + 8]
  let f9 = fine[k + 9]
  let f10 = fine[k + 10]
  let f11 = fine[k + 11]
  let f12 = fine[k + 12]
  echo "* fine code $&c : $&f0 $&f1 $&f2 $&f3 $&f4 $&f5 $&f6 $&f7 $&f8 $&f9 $&f10 $&f11 $&f12"
  let m = m + 1
end
echo "measure_failures = $&failed"
echo "f_min_mhz = $&fmin"
echo "f_max_mhz = $&fmax"
echo "overlap_min_pct = $&ovmin"
echo "kvco_min_mhz_per_v = $&kmin"
echo "kvco_max_mhz_per_v = $&kmax"
echo "monotonic_errors = $&monerr"
echo "bank_span = $&span"
echo "band_800 = $&b800"
echo "band_400 = $&b400"
echo "kvco_800_mhz_per_v = $&kv800"
echo "ring_power_mw = $&p800"
.endc
.end
