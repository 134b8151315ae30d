drumbeat-ring phases bench, step 1: the band and vctrl that put the ring at 800 MHz
* Run by benches/phases.py, which fills the fields in at-signs and runs it in its work
* folder; it reads the lines "phases_band = N", "phases_vctrl = V" and "phases_fdeck = F".
*
* The same frame as the main run (benches/phases_frame.sp: drivers, supplies, vctrl,
* reset, pll_core's instance), around a core cut after the four phase buffers
* (benches/phases.py, ring_core: bias, replica, ring and phase buffers as transistors,
* 15 fF on each phase for the selector and outbuf's first stage), so that a mismatch
* sample draws the same values for these blocks here and in the main run, and the ring
* starts from the same kick.
* One session: a binary search over the five band bits at vctrl = vdd/2 (a higher code is
* slower) for the largest code still at or above 800 MHz, then the nearer of it and the
* next code, then a secant trim of vctrl within the control window 0.45 V .. vdd - 0.45 V
* until the ring is within @TOL@ of 800 MHz (at most five trims). Each point is one
* transient of @TSTOP@ s; the frequency is taken over three periods from @TFROM@ s
* (the ring starts within two periods), on the ring's own differential output o0p - o0n:
* the phase buffers' AC-coupled inputs settle for longer after the kick, and a delay that
* drifts while it is read would bias the frequency (ph0's delay moves by up to 10 ps over
* three periods in the first 8 ns at ss). A point with fewer edges (a band slower than
* about 400 MHz, or no oscillation) reads 0 Hz, so the search moves to faster codes.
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
set thr = $&vmid
let ft = 800e6
let tol = @TOL@
let vlo = 0.45
let vhi = vdd_ - 0.45
* stage 1: binary search; 2: the accepted code at vdd/2 if not yet read; 3: the next
* code; 4: the first trim point; 5: secant trims; 6: done
let stage = 1
let bit = 16
let code = 0
let fcode = 0
let fnext = -1
let vp = vmid
let fp = 0
let v1 = vmid
let f1 = 0
let ntrim = 0
let cc = 0
let vc = vmid
let npt = 0
while stage < 6
  * the point of this pass
  if stage = 1
    let cc = code + bit
    let vc = vmid
  end
  if stage = 2
    let cc = code
    let vc = vmid
  end
  if stage = 3
    let cc = code + 1
    let vc = vmid
  end
  if stage >= 4
    let cc = code
    let vc = v1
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
  meas tran tb when v(xpll.o0p)=v(xpll.o0n) rise=4 td=@TFROM@
  if ta > 0
    if tb > ta
      let fg = 3 / (tb - ta)
      set fv = $&fg
    end
  end
  setplot $res
  destroy $tp
  let f = $fv
  let npt = npt + 1
  echo "phases_point = $&npt band $&cc vctrl $&vc f $&f"
  * use it (the handlers run from the latest stage down, so a pass moves on only once)
  if stage >= 4
    let f1 = f
    let ntrim = ntrim + 1
    let stage = 5
    if abs(f1 / ft - 1) <= tol
      let stage = 6
    end
    if ntrim >= 5
      let stage = 6
    end
    if f1 = fp
      let stage = 6
    end
    if stage = 5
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
    end
  end
  if stage = 3
    let fnext = f
  end
  if stage = 2
    let fcode = f
    let stage = 3
    if code >= 31
      let stage = 4
    end
  end
  if stage = 1
    if f >= ft
      let code = cc
      let fcode = f
    else
      if bit = 1
        * the last try was code + 1: the next code is read already
        let fnext = f
      end
    end
    let bit = floor(bit / 2)
    if bit < 1
      let stage = 3
      if fcode = 0
        let stage = 2
      end
      if code >= 31
        let stage = 4
      end
    end
  end
  * the nearer of the code and the next, once both are read
  if stage = 3
    if fnext >= 0
      if abs(fnext - ft) < abs(fcode - ft)
        let code = code + 1
        let fcode = fnext
      end
      let stage = 4
    end
  end
  * entering the trims: the first point moves 0.1 V toward the target from vdd/2
  if stage = 4
    let vp = vmid
    let fp = fcode
    let f1 = fcode
    let v1 = vmid
    if abs(fcode / ft - 1) <= tol
      let stage = 6
    else
      if fcode < ft
        let v1 = vmid + 0.1
      else
        let v1 = vmid - 0.1
      end
    end
  end
end
echo "phases_band = $&code"
echo "phases_vctrl = $&v1"
echo "phases_fdeck = $&f1"
.endc
.end
