drumbeat-ring phases bench, step 1: the bands and vctrl that put the ring at 800 and 400 MHz
* Run by benches/phases.py, which fills the fields in at-signs, writes the search block
* (between the marker lines SEARCH and END below) once a target frequency with that target's
* fields, and runs it in its work folder; for each target NAME it reads the lines
* "phases_NAME_band = N", "phases_NAME_vctrl = V" and "phases_NAME_fdeck = F".
*
* The same frame as the main runs (benches/phases_frame.sp: drivers, supplies, vctrl,
* reset, pll_core's instance), around a core cut after the four phase buffers
* (benches/phases.py, ring_core: bias, replica, ring and phase buffers as transistors,
* 15 fF on each phase for the selector and outbuf's first stage), so that a mismatch
* sample draws the same values for these blocks here and in the main runs, and the ring
* starts from the same kick. One session (one netlist load) searches for both targets.
* For each target ft, the band: the largest code still at or above ft at vctrl = vdd/2
* (a higher code is slower), then the nearer of it and the next code, as a binary search
* over the five band bits would pick them, found by bracketing: each reading at vdd/2
* narrows the bracket (codes at or above ft below it, slower codes above it), and the
* next code read is the one where 1/f, straight in the code, reaches 1/ft through the
* nearest readings on both sides (with one reading only: 1/f taken as proportional to
* code + CZERO, the bank's shape at tt and ff; with none readable, the bracket's middle);
* it stops when the bracket closes on two neighbouring codes, both read, starting at the
* target's first code. Then vctrl within the control window 0.45 V .. vdd - 0.45 V until
* the ring is within the target's tolerance (at most five trims in a band): the first
* trim moves vctrl by ln(ft / f) / GAIN V, the next by secant steps through the last two
* readings. Where a trim reaches an end of the window with the ring still on the far side
* of ft (a sample whose band can't reach ft inside the window), the band moves one code
* towards ft (at most twice), is read at vdd/2 and trimmed again. Each reading is one
* transient of TSTOP; the frequency is taken over NPER periods from TFROM (the ring starts
* within two periods of the kick; read from 2.5 to 15 ns, band 6 at tt, the 800 MHz
* frequency moved by under 0.03%), on the ring's own differential output o0p - o0n: the
* phase buffers' AC-coupled inputs settle for longer after the kick, and a delay that
* drifts while it is read would bias the frequency (ph0's delay moves by up to 10 ps over
* three periods in the first 8 ns at ss). A reading with fewer edges (a code slower than
* about (NPER + 1) / (TSTOP - TFROM) Hz, or no oscillation) reads 0 Hz: slower than ft.
.include @HEADER@
.include @NETLIST@
.include @CORE@
.include @STDCELLS@
.include @FRAME@
.options method=trap klu
.save v(xpll.o0p) v(xpll.o0n) v(vdd)
.control
set num_threads=1
op
let vdd_ = v(vdd)
set vddval = $&vdd_
destroy all
setplot new
set res = $curplot
let vdd_ = $vddval
let vmid = vdd_ / 2
let vlo = 0.45
let vhi = vdd_ - 0.45
*@SEARCH@
* ---- target @NAME@: @FT@ Hz
let ft = @FT@
let tol = @TOL@
let gain = @GAIN@
let czero = @CZERO@
* fc: each code's reading at vdd/2 (-1: not read); lo: the largest code read at or above
* ft (-1: none yet), hi: the smallest code read below it (32: none yet)
let fc = vector(32) * 0 - 1
let lo = -1
let hi = 32
* stage 1: band readings; 2: trims of vctrl; 4: a moved band's reading at vdd/2; 3: done
let stage = 1
let cc = @FIRST@
let code = 0
let fcode = 0
let vp = vmid
let fp = 0
let v1 = vmid
let f1 = 0
let ntrim = 0
let nmove = 0
let vc = vmid
let npt = 0
while stage < 3
  * the point of this pass
  let pass = stage
  if pass = 1
    let vc = vmid
  end
  if pass = 2
    let cc = code
    let vc = v1
  end
  if pass = 4
    let cc = code
    let vc = vmid
  end
  let b0 = cc - 2 * floor(cc / 2)
  let b1 = floor(cc / 2) - 2 * floor(cc / 4)
  let b2 = floor(cc / 4) - 2 * floor(cc / 8)
  let b3 = floor(cc / 8) - 2 * floor(cc / 16)
  let b4 = floor(cc / 16)
  let u0 = b0 * vdd_
  let u1 = b1 * vdd_
  let u2 = b2 * vdd_
  let u3 = b3 * vdd_
  let u4 = b4 * vdd_
  alter vb0s dc = $&u0
  alter vb1s dc = $&u1
  alter vb2s dc = $&u2
  alter vb3s dc = $&u3
  alter vb4s dc = $&u4
  alter vvc dc = $&vc
  tran @TMAX@ @TSTOP@ 0 @TMAX@
  set tp = $curplot
  set fv = 0
  let ta = -1
  let tb = -1
  meas tran ta when v(xpll.o0p)=v(xpll.o0n) rise=1 td=@TFROM@
  meas tran tb when v(xpll.o0p)=v(xpll.o0n) rise=@RISEB@ td=@TFROM@
  if ta > 0
    if tb > ta
      let fg = @NPER@ / (tb - ta)
      set fv = $&fg
    end
  end
  setplot $res
  destroy $tp
  let f = $fv
  let npt = npt + 1
  echo "phases_point = @NAME@ $&npt band $&cc vctrl $&vc f $&f"
  * a trim read: done within the tolerance; a move of band where the window's end is
  * reached with the ring still on the far side of ft; else done after five trims or when
  * the reading no longer moves; else the secant step through the last two readings
  if pass = 2
    let f1 = f
    let ntrim = ntrim + 1
    let moved = 0
    if abs(f1 / ft - 1) <= tol
      let stage = 3
    else
      if v1 >= vhi - 1e-6
        if f1 < ft
          let moved = -1
        end
      end
      if v1 <= vlo + 1e-6
        if f1 > ft
          let moved = 1
        end
      end
      if moved = 0
        if ntrim >= 5
          let stage = 3
        end
        if f1 = fp
          let stage = 3
        end
      end
    end
    if stage = 2
      if moved = 0
        let v2 = v1 + (ft - f1) * (v1 - vp) / (f1 - fp)
        if v2 < vlo
          let v2 = vlo
        end
        if v2 > vhi
          let v2 = vhi
        end
        let vp = v1
        let fp = f1
        let v1 = v2
      else
        let nmove = nmove + 1
        let stage = 4
        if nmove > 2
          let stage = 3
        end
        if code + moved < 0
          let stage = 3
        end
        if code + moved > 31
          let stage = 3
        end
        if stage = 4
          let code = code + moved
        end
      end
    end
  end
  * a moved band read at vdd/2: its first trim by the typical gain
  if pass = 4
    let fc[cc] = f
    let fcode = f
    let vp = vmid
    let fp = fcode
    let f1 = fcode
    let v1 = vmid
    let ntrim = 0
    let stage = 2
    if abs(fcode / ft - 1) <= tol
      let stage = 3
    else
      if fcode > 0
        let v1 = vmid + ln(ft / fcode) / gain
      else
        let v1 = vhi
      end
      if v1 < vlo
        let v1 = vlo
      end
      if v1 > vhi
        let v1 = vhi
      end
    end
  end
  * a band reading: narrow the bracket, then the next code, or the band once it is closed
  if pass = 1
    let fc[cc] = f
    if f >= ft
      if cc > lo
        let lo = cc
      end
    else
      if cc < hi
        let hi = cc
      end
    end
    if hi - lo > 1
      * 1/f straight in the code through the bracket's two ends if both are readable,
      * else through the one readable reading with 1/f ~ code + czero; else the middle
      let cp = floor((lo + hi) / 2)
      let fl = 0
      let fh = 0
      if lo >= 0
        let fl = fc[lo]
      end
      if hi <= 31
        let fh = fc[hi]
      end
      if fl > 0
        let cp = (lo + czero) * fl / ft - czero
        if fh > 0
          let cp = lo + (1 / ft - 1 / fl) * (hi - lo) / (1 / fh - 1 / fl)
        end
      else
        if fh > 0
          let cp = (hi + czero) * fh / ft - czero
        end
      end
      let cc = floor(cp)
      if cc <= lo
        let cc = lo + 1
      end
      if cc >= hi
        let cc = hi - 1
      end
    else
      * the band: the largest code at or above ft, or the next if nearer (both are
      * read); code 0 if none reaches it (the next is slower still); 31 if all do
      if lo < 0
        let code = 0
        let fcode = fc[0]
      else
        let code = lo
        let fcode = fc[lo]
        if lo < 31
          let fn = fc[lo + 1]
          if abs(fn - ft) < abs(fcode - ft)
            let code = lo + 1
            let fcode = fn
          end
        end
      end
      * the first trim from vdd/2, by the typical gain
      let vp = vmid
      let fp = fcode
      let f1 = fcode
      let v1 = vmid
      let stage = 2
      if abs(fcode / ft - 1) <= tol
        let stage = 3
      else
        if fcode > 0
          let v1 = vmid + ln(ft / fcode) / gain
        else
          let v1 = vhi
        end
        if v1 < vlo
          let v1 = vlo
        end
        if v1 > vhi
          let v1 = vhi
        end
      end
    end
  end
end
echo "phases_@NAME@_band = $&code"
echo "phases_@NAME@_vctrl = $&v1"
echo "phases_@NAME@_fdeck = $&f1"
*@END@
.endc
.end
