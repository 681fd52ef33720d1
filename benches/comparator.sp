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

* Output conductances, the largest over each cell's holding range and the
* three corners, from DC runs of the cells with their gates held where a
* diode connection leaves them: the photodiode pair 35 to 51 uS at 50 uA
* plus 0 to 40 uA, the residue pair 6.9 to 10.7 uS at 20 uA plus 0 to
* 20 uA, PR 9.8 to 16.7 uS holding up to 20 uA.
.param gpd    = 51u
.param gres   = 11u
.param gref   = 17u
.param gmr    = {gpd}
.param gpr    = {gref}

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

* VBN and the VREFP line as in the bias block: a fine unit as a diode on a
* VBN unit, so that VREFP carries the J of a sink at VREFP, as the cells'
* fine units do, and not an ideal 20 uA.
Ijn    vdd  vbn  20u
XMjn   vbn  vbn  mjn 0   sg13_lv_nmos w=16u l=1u ng=4
XMjns  mjn  vbn  0   0   sg13_lv_nmos w=4u  l=1u ng=1
XMjp   vrefp vrefp vdda vdda sg13_lv_pmos w=48u l=1u ng=8
XMrn   vrefp vbn mrn 0   sg13_lv_nmos w=16u l=1u ng=4
XMrns  mrn  vbn  0   0   sg13_lv_nmos w=4u  l=1u ng=1
XCr    vrefp vdda cap_cmim w=40u l=40u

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

* Each held cell delivers its current plus its output conductance times
* the bus offset from VE. They join the bus as bit-cycle 5 starts; before
* bit-cycle 4 the bus is left at ground, as after a decision that pulled
* it down. PR draws its current from the cell rail while it is parked as
* well, so that the join does not step the rail's load.
Vjoin  join 0    PWL(0 0 {tjoin} 0 {tjoin + tedge} 1)
Vpre   pre  0    PWL(0 1 {t4 - 10n} 1 {t4 - 10n + tedge} 0)
Bmr    cb   0    I = v(join) * (ipr + di + gmr * (v(cb) - v(vrefp)))
Bpr    vdda cb   I = v(join) * (ipr + gpr * (v(vrefp) - v(cb)))
Bpk    vdda 0    I = (1 - v(join)) * ipr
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
.csparam gpdn   = {gpd}
.csparam gresn  = {gres}
.csparam grefn  = {gref}

.control
save v(cmpo) v(cb) v(vrefp) v(vdd) i(vidd) i(vidda)
let vh     = vddn / 2
let fail   = 999
let delay  = vector(4)
let k      = 0
let iddavg = 0
let gmrs   = vector(2)
let gmrs[0] = gpdn
let gmrs[1] = gresn

* ---------------------------------------------------------------------------
* Delay at plus and minus 40 nA, each MR pair
* ---------------------------------------------------------------------------

* The delay runs to the last sample on the wrong side of mid-supply after
* the join. An output already on the right side counts as 0 ns, a wrong
* decision as a failure. The photodiode pair's conductance holds the bus
* closest to VE, so it leaves the smallest signal.
let p = 0
while p < 2
  let gm = gmrs[p]
  set gm_v = "$&gm"
  alterparam gmr = $gm_v
  alterparam gpr = $&grefn
  foreach d 40e-9 -40e-9
    alterparam di = $d
    reset
    tran 50p 252n 0 0.2n
    let vl   = -1
    let idd4 = 0
    let idd5 = 0
    meas tran vl  find v(cmpo) at=$&tlatch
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
    set res_v = "$&res"
    let idd = (idd4 + 8 * idd5) / 9
    set idd_v = "$&idd"
    setplot const
    let delay[k] = $res_v
    let iddavg   = 1e6 * $idd_v
    let k        = k + 1
    destroy all
  end
  let p = p + 1
end

* ---------------------------------------------------------------------------
* Trip current by bisection
* ---------------------------------------------------------------------------

* Each trial runs the whole auto-zero, clamp and decision sequence and
* reads CMPO at the latching edge. The ends are tried first, so a trip
* outside the range, or a non-monotonic decision there, prints a failure.
* The searches run with each MR pair and PR, then with ideal cells
* without and with the supply step.
let trip = vector(4)
let tripok = vector(4)
let j = 0
foreach mode photodiode residue ideal stepped
  alterparam gpr = $&grefn
  alterparam step = 0
  let lo = -256e-9
  let hi = 256e-9
  let n  = 9
  if j = 0
    alterparam gmr = $&gpdn
  end
  if j = 1
    alterparam gmr = $&gresn
  end
  if j = 2
    alterparam gmr = 0
    alterparam gpr = 0
    let lo = -64e-9
    let hi = 64e-9
    let n  = 7
  end
  if j = 3
    alterparam gmr = 0
    alterparam gpr = 0
    alterparam step = 1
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
* Bus against VE at the trip, each MR pair
* ---------------------------------------------------------------------------

* At its trip current the bus holds still after the release, so its level
* at the latching edge is the level at which the decision was taken.
let busve = vector(2)
alterparam gpr = $&grefn
alterparam step = 0
let p = 0
while p < 2
  let gm = gmrs[p]
  set gm_v = "$&gm"
  alterparam gmr = $gm_v
  let t0 = trip[p]
  set x_v = "$&t0"
  alterparam di = $x_v
  reset
  tran 50p 252n
  let bus = 1e3
  let ve  = 0
  meas tran bus find v(cb) at=$&tlatch
  meas tran ve  find v(vrefp) at=$&tlatch
  let bv = (bus - ve) * 1e3
  set bv_v = "$&bv"
  setplot const
  destroy all
  let busve[p] = $bv_v
  if tripok[p] = 0
    let busve[p] = fail
  end
  let p = p + 1
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

let dworst = vecmax(delay)
let dpos   = delay[0]
let dneg   = delay[1]
if delay[2] > dpos
  let dpos = delay[2]
end
if delay[3] > dneg
  let dneg = delay[3]
end
let offpd  = fail
let offres = fail
if tripok[0] = 1
  let offpd = trip[0] * 1e9
end
if tripok[1] = 1
  let offres = trip[1] * 1e9
end
let offset = offpd
if abs(offres) > abs(offpd)
  let offset = offres
end
let buspd  = busve[0]
let busres = busve[1]
let busworst = buspd
if abs(busres) > abs(buspd)
  let busworst = busres
end
let shift = fail
if tripok[2] * tripok[3] = 1
  let shift = (trip[3] - trip[2]) * 1e9
end
echo "trip currents (photodiode pair, residue pair, ideal cells, ideal cells with step):" $&trip "ok" $&tripok
echo "delays (photodiode +, -, residue +, -):" $&delay
echo "delay_ns = $&dworst"
echo "delay_pos_ns = $&dpos"
echo "delay_neg_ns = $&dneg"
echo "offset_na = $&offset"
echo "offset_photodiode_na = $&offpd"
echo "offset_residue_na = $&offres"
echo "bus_ve_mv = $&busworst"
echo "bus_ve_photodiode_mv = $&buspd"
echo "bus_ve_residue_mv = $&busres"
echo "step_shift_na = $&shift"
echo "idd_ua = $&iddavg"
.endc

.end
