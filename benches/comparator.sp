comparator testbench: delay, offset and bus level with MR and PR attached
* ===========================================================================
* comparator.sp  comparator delay, offset and bus level
* ===========================================================================

.option num_threads=1
.include ../netlist/comparator.spice

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------

.param vdd    = 1.2
.param tcycle = 100n
.param t4     = 50n
.param t5     = {t4 + tcycle}
.param tjoin  = {t5 + 0.5n}
.param trel   = {tjoin + 3n}
.param tlatch = {t5 + tcycle}
.param tdead  = 1n
.param tedge  = 200p

* held currents: PR holds the half, MR exceeds it by di
.param ipr    = 20u
.param di     = 0
.param gout   = 1u

* supply step: 100 mV toward mid-range, 10 ns edge, starting as az opens
.param step   = 0
.param dvdd   = {vdd < 1.25 ? 0.1 : -0.1}

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------

Vsup   vdd  0    PWL(0 {vdd} {t5} {vdd} {t5 + 10n} {vdd + step * dvdd})
Vidd   vdd  vddc 0
Vidda  vdda vddac 0

* The cell rail sits at the bias block's replica stack, VGS of the N
* coarse replica plus VSG of a fine unit at J, through 10 Ohm. It ignores
* the supply step, as a regulator with perfect rejection would.
Ijr    vdd  nrep 20u
XMjr   nrep nrep mrep 0 sg13_lv_nmos w=32u l=1u ng=8
XMjrs  mrep nrep 0   0   sg13_lv_nmos w=16u l=2u ng=4
Ijs    psg  0    20u
XMjs   psg  psg  vdd vdd sg13_lv_pmos w=48u l=1u ng=8
Evdda  vdda_s 0  vol = 'v(nrep) + v(vdd) - v(psg)'
Rvdda  vdda_s vdda 10

* bias units at J, as in the bias block, composites on one gate
Ijp    vrefp 0   20u
XMjp   vrefp vrefp vdda vdda sg13_lv_pmos w=48u l=1u ng=8
Ijn    vdd  vbn  20u
XMjn   vbn  vbn  mjn 0   sg13_lv_nmos w=16u l=1u ng=4
XMjns  mjn  vbn  0   0   sg13_lv_nmos w=4u  l=1u ng=1

* ---------------------------------------------------------------------------
* Switch drives
* ---------------------------------------------------------------------------

* Enable waveforms run from 0 to 1 and are scaled by the supply, so the
* drives follow a supply step as the drivers' own outputs would.
Vazf   azf  0    PWL(0 1 5n 1 {5n + tedge} 0 {t4 + tdead} 0 {t4 + tdead + tedge} 1
+                       {t4 + tcycle / 2} 1 {t4 + tcycle / 2 + tedge} 0
+                       {t4 + tcycle / 2 + tdead} 0 {t4 + tcycle / 2 + tdead + tedge} 1
+                       {t5} 1 {t5 + tedge} 0)
Vclf   clf  0    PWL(0 1 5n 1 {5n + tedge} 0 {t4 + 0.3n} 0 {t4 + 0.3n + tedge} 1 {trel} 1 {trel + tedge} 0)
Bazs   azs   0   V = v(vdd) * v(azf)
Bazns  azns  0   V = v(vdd) * (1 - v(azf))
Bcls   cls   0   V = v(vdd) * v(clf)
Bclns  clns  0   V = v(vdd) * (1 - v(clf))
Raz    azs   az    1k
Razn   azns  az_n  1k
Rcl    cls   cl    1k
Rcln   clns  cl_n  1k

* ---------------------------------------------------------------------------
* Bus and held cells
* ---------------------------------------------------------------------------

* Each held cell delivers its current plus gout times the bus offset from
* VE. They join the bus as bit-cycle 5 starts; before bit-cycle 4 the bus
* is left at ground, as after a decision that pulled it down.
Vjoin  join 0    PWL(0 0 {tjoin} 0 {tjoin + tedge} 1)
Vpre   pre  0    PWL(0 1 {t4 - 10n} 1 {t4 - 10n + tedge} 0)
Bmr    cb   0    I = v(join) * (ipr + di + gout * (v(cb) - v(vrefp)))
Bpr    vdda cb   I = v(join) * (ipr + gout * (v(vrefp) - v(cb)))
Bpre   cb   0    I = v(pre) * v(cb) / 1k
Cbus   cb   0    1p

* ---------------------------------------------------------------------------
* Comparator
* ---------------------------------------------------------------------------

Xdut   cb cmpo vrefp vbn az az_n cl cl_n vddac vddc 0 comparator
Cout   cmpo 0    10f

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------

.csparam vddn   = {vdd}
.csparam tstart = {t4}
.csparam tdec   = {t5}
.csparam tjoin  = {tjoin}
.csparam tlatch = {tlatch}

.control
save v(cmpo) v(cb) v(vrefp) v(vdd) i(vidd) i(vidda)
let vh     = vddn / 2
let fail   = 999
let delay  = vector(2)
let k      = 0
let worst  = 0
let iddavg = 0

* ---------------------------------------------------------------------------
* Delay at plus and minus 40 nA
* ---------------------------------------------------------------------------

* The delay runs to the last sample on the wrong side of mid-supply after
* the join. An output already on the right side counts as 0 ns, a wrong
* decision as a failure.
foreach d 40e-9 -40e-9
  alterparam di = $d
  reset
  tran 50p 252n 0 0.2n
  let vl  = -1
  let bus = 1e3
  let ve  = 0
  let idd4 = 0
  let idd5 = 0
  meas tran vl  find v(cmpo) at=$&tlatch
  meas tran bus find v(cb) at=$&tlatch
  meas tran ve  find v(vrefp) at=$&tlatch
  meas tran idd4 avg i(vidd) from=$&tstart to=$&tdec
  meas tran idd5 avg i(vidd) from=$&tdec to=$&tlatch
  let idda4 = 0
  let idda5 = 0
  meas tran idda4 avg i(vidda) from=$&tstart to=$&tdec
  meas tran idda5 avg i(vidda) from=$&tdec to=$&tlatch
  let idd4 = idd4 + idda4
  let idd5 = idd5 + idda5
  let wrong = ((v(cmpo) - vh) * $d lt 0) * (time gt tjoin) * (time lt tlatch)
  let tlast = vecmax(time * wrong)
  let res = fail
  if vl > -0.5
    if ($d * (vl - vh)) > 0
      let res = 0
      if tlast > 0
        let res = (tlast - tjoin) * 1e9
      end
    end
  end
  let busve = (bus - ve) * 1e3
  if abs(busve) > abs(worst)
    let worst = busve
  end
  set res_v   = "$&res"
  set worst_v = "$&worst"
  let idd = (idd4 + 8 * idd5) / 9
  set idd_v   = "$&idd"
  setplot const
  let delay[k] = $res_v
  let worst    = $worst_v
  let iddavg   = 1e6 * $idd_v
  let k        = k + 1
  destroy all
end

* ---------------------------------------------------------------------------
* Trip current by bisection
* ---------------------------------------------------------------------------

* Each trial runs the whole auto-zero, clamp and decision sequence and
* reads CMPO at the latching edge. The ends are tried first, so a trip
* outside the range, or a non-monotonic decision there, prints a failure.
let trip = vector(3)
let tripok = vector(3)
let j = 0
foreach mode normal ideal stepped
  if j = 0
    alterparam gout = 1u
    alterparam step = 0
    let lo = -256e-9
    let hi = 256e-9
    let n  = 9
  end
  if j = 1
    alterparam gout = 0
    alterparam step = 0
    let lo = trip[0] - 64e-9
    let hi = trip[0] + 64e-9
    let n  = 7
  end
  if j = 2
    alterparam gout = 0
    alterparam step = 1
    let lo = -256e-9
    let hi = 256e-9
    let n  = 9
  end
  let tripok[j] = 1
  let m = -1
  while m <= n
    if m = -1
      let x = lo
    else
      let x = (lo + hi) / 2
    end
    if m = 0
      let x = hi
    end
    if m > 0
      let x = (lo + hi) / 2
    end
    set x_v = "$&x"
    alterparam di = $x_v
    reset
    tran 50p 252n
    let vl = -1
    let vs = 0
    meas tran vl find v(cmpo) at=$&tlatch
    meas tran vs find v(vdd) at=$&tlatch
    let up = 0
    if vl > vs / 2
      let up = 1
    end
    if vl < -0.5
      let up = -1
    end
    set up_v = "$&up"
    setplot const
    destroy all
    if $up_v < 0
      let tripok[j] = 0
    end
    if m = -1
      if $up_v <> 0
        let tripok[j] = 0
      end
    end
    if m = 0
      if $up_v <> 1
        let tripok[j] = 0
      end
    end
    if m > 0
      if $up_v = 1
        let hi = x
      else
        let lo = x
      end
    end
    let m = m + 1
  end
  let trip[j] = (lo + hi) / 2
  let j = j + 1
end

* ---------------------------------------------------------------------------
* Bus against VE at the trip
* ---------------------------------------------------------------------------

alterparam gout = 1u
alterparam step = 0
let t0 = trip[0]
set x_v = "$&t0"
alterparam di = $x_v
reset
tran 50p 252n
let bus = 1e3
let ve  = 0
meas tran bus find v(cb) at=$&tlatch
meas tran ve  find v(vrefp) at=$&tlatch
let busve = (bus - ve) * 1e3
set busve_v = "$&busve"
setplot const
destroy all
if abs($busve_v) > abs(worst)
  let worst = $busve_v
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

let dpos   = delay[0]
let dneg   = delay[1]
let dworst = dpos
if dneg > dpos
  let dworst = dneg
end
let offset = fail
if tripok[0] = 1
  let offset = trip[0] * 1e9
end
let shift = fail
if tripok[1] * tripok[2] = 1
  let shift = (trip[2] - trip[1]) * 1e9
end
echo "trip currents (normal, ideal cells, ideal cells with step):" $&trip "ok" $&tripok
echo "delay_ns = $&dworst"
echo "delay_pos_ns = $&dpos"
echo "delay_neg_ns = $&dneg"
echo "offset_na = $&offset"
echo "bus_ve_mv = $&worst"
echo "step_shift_na = $&shift"
echo "idd_ua = $&iddavg"
.endc

.end
