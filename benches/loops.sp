loops testbench: phase margin of every sampling loop and of the VDDA regulator
* ===========================================================================
* loops.sp  phase margin of the sampling loops and the VDDA regulator
* ===========================================================================

.option num_threads=1

.include sampling_loops.inc

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

* Middlebrook's double injection: Tv = -v(back)/v(forward) with the voltage
* source driven, Ti = i(Vinj)/(1 - i(Vinj)) with the current source driven,
* T = (Tv Ti - 1)/(Tv + Ti + 2). A loop that never falls through unity gain,
* or starts out with positive feedback, gets -1e9 so that its row fails.
.control

* loops and breaks
set loops = ( n23_c n23_f n1_c n1_f p4_c p4_f p4_cb_c p4_cb_f pr_c pr_f
+ mr_c mr_f mr_dark_c mr_dark_f mr_cb_c mr_cb_f vdda )
set breaks = ( $loops n23_c_n3 n23_f_n3 )

* Each copy in the breaks against the block's own device, as loop number,
* kind (1 divider gate switch, 2 complementary switch, 3 input memory
* gate switch, 4 T-switch, 5 pass device), original and copy.
set copies = (
+ 0 1 xn23c.xdivider.xn2.xsc xbn23_c.xsg 0 1 xn23c.xdivider.xn3.xsc xbn23_c_n3.xsg
+ 0 2 xn23c.xdivider.xn2.xsr xrn23_c 0 2 xn23c.xdivider.xn3.xsr xrn23_c_n3
+ 1 1 xn23f.xdivider.xn2.xsf xbn23_f.xsg 1 1 xn23f.xdivider.xn3.xsf xbn23_f_n3.xsg
+ 2 1 xn1c.xdivider.xn1.xsc xbn1_c.xsg 2 2 xn1c.xdivider.xn1.xsr xrn1_c
+ 3 1 xn1f.xdivider.xn1.xsf xbn1_f.xsg
+ 4 1 xp4c.xdivider.xp4.xsc xbp4_c.xsg 5 1 xp4f.xdivider.xp4.xsf xbp4_f.xsg
+ 6 1 xp4bc.xdivider.xs4cc xbp4_cb_c.xsg 7 1 xp4bf.xdivider.xs4fc xbp4_cb_f.xsg
+ 8 1 xprc.xdivider.xpr.xsc xbpr_c.xsg 8 2 xprc.xdivider.xpr.xsr xrpr_c
+ 8 1 xprc.xdivider.xpr.xss xspr_c 9 1 xprf.xdivider.xpr.xsf xbpr_f.xsg
+ 10 3 xmrc.xinput.xsci xbmr_c.xsg 11 3 xmrf.xinput.xsfi xbmr_f.xsg
+ 12 3 xmrdc.xinput.xsci xbmr_dark_c.xsg 13 3 xmrdf.xinput.xsfi xbmr_dark_f.xsg
+ 14 4 xmrbc.xinput.xres.xscc xbmr_cb_c.xsg 15 4 xmrbf.xinput.xres.xsfc xbmr_cb_f.xsg
+ 16 5 xn23c.xbias.xm5 xbvdda.xmp )

* saved vectors
foreach loop $loops
  save xb{$loop}.forward xb{$loop}.back v.xb{$loop}.vinj#branch
end
set cores = ( xn23c xn23f xp4c xp4f xn1c xn1f xprc xprf xmrc xmrf xmrdc xmrdf
+ xp4bc xp4bf xmrbc xmrbf xreg )
foreach core $cores
  save {$core}.vdda
end

* operating point
op
foreach loop $loops
  let node_{$loop} = v(xb{$loop}.back)
end
let vdda_v = v(xreg.vdda)

* An operating point from ngspice's transient fallback leaves the rails
* far from regulation, so every core's VDDA must sit within 20 mV of the
* regulator core's and above 0.5 V.
let misplaced = 0
foreach core $cores
  let level = v({$core}.vdda)
  if level < 0.5 or abs(level - vdda_v) > 0.02
    echo "{$core}: VDDA at $&level V against $&vdda_v V, no valid operating point"
    let misplaced = misplaced + 1
  end
end
if misplaced > 0
  quit 1
end

* copies against the blocks
let copied = vector(17)*0 + 1
let count = 0
foreach word $copies
  let count = count + 1
end
let entry = 1
while entry < count
  set pa = "$&entry"
  let next = entry + 1
  set pk = "$&next"
  let next = entry + 2
  set po = "$&next"
  let next = entry + 3
  set pc = "$&next"
  let number = $copies[$pa]
  let kind = $copies[$pk]
  set origin = $copies[$po]
  set copy = $copies[$pc]
  if kind = 1
    set halves = ( xmn.nsg13_lv_nmos xmd.nsg13_lv_nmos )
  end
  if kind = 2
    set halves = ( xmn.nsg13_lv_nmos xmp.nsg13_lv_pmos )
  end
  if kind = 3
    set halves = ( xmn.nsg13_lv_nmos )
  end
  if kind = 4
    set halves = ( xmi.nsg13_lv_nmos xmo.nsg13_lv_nmos xmt.nsg13_lv_nmos )
  end
  if kind = 5
    set halves = ( nsg13_lv_pmos )
  end
  foreach half $halves
    foreach size w l nf
      let block = -1
      let duplicate = -2
      let block = @n.{$origin}.{$half}[{$size}]
      let duplicate = @n.{$copy}.{$half}[{$size}]
      if abs(block - duplicate) > 1e-6*abs(duplicate)
        echo "copy $copy differs from $origin in $half $size"
        let copied[number] = 0
      end
    end
  end
  let entry = entry + 4
end

* Voltage, then current injection. Above a few GHz the solution turns
* erratic, because the 1e9 H chokes leave the matrix badly conditioned,
* and a false unity crossing appeared at 26 GHz. The sweep ends at 1 GHz,
* more than thirty times above the fastest loop's unity gain.
ac dec 40 1k 1g
foreach loop $breaks
  alter @v.xb{$loop}.vinj[acmag] = 0
  alter @i.xb{$loop}.iinj[acmag] = 1
end
ac dec 40 1k 1g

* phase margin at every downward unity crossing, the smallest kept
let pms = vector(17)
let failed = 0
let index = 0
foreach loop $loops
  let tv = -ac1.v(xb{$loop}.back)/ac1.v(xb{$loop}.forward)
  let iv = i(v.xb{$loop}.vinj)
  let ti = iv/(1 - iv)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tm = mag(t)
  let tp = 180/pi*cph(t)
  let f = real(frequency)
  let n = length(tm)
  let m0 = tm[0, n-2]
  let m1 = tm[1, n-1]
  let down = (m0 ge 1)*(m1 lt 1)
  let x = down*ln(m0)/(down*(ln(m0) - ln(m1)) + 1 - down)
  let crossing = 180 + tp[0, n-2] + x*(tp[1, n-1] - tp[0, n-2])
  let margins = down*crossing + (1 - down)*1e9
  let pm = vecmin(margins)
  let fu = vecmax((margins eq pm)*f[0, n-2]*(f[1, n-1]/f[0, n-2])^x)
  let gain0 = db(tm[0])
  let phase0 = tp[0]
  let gainn = db(tm[n-1])
  let node = op1.node_{$loop}
  let good = op1.copied[index]
  if good = 0
    echo "{$loop}: a copy in its break differs in size from the block's own device"
    let pm = -1e9
  end
  * A loop whose dominant pole lies below 1 kHz starts near -90 degrees
  * (N2 and N3's fine loop at fast gave -93), so only a phase beyond 135
  * degrees counts as positive feedback.
  if abs(phase0) > 135
    echo "{$loop}: positive feedback at 1 kHz, phase $&phase0 deg"
    let pm = -1e9
  end
  if pm > 1e8
    echo "{$loop}: loop gain never falls through unity, $&gain0 dB at 1 kHz, $&gainn dB at 1 GHz"
    let pm = -1e9
  end
  if pm < -1e8
    let failed = failed + 1
  else
    let fumhz = fu/1e6
    echo "{$loop}: node $&node V, gain $&gain0 dB at 1 kHz, unity gain at $&fumhz MHz"
  end
  echo "pm_{$loop}_deg = $&pm"
  let pms[index] = pm
  let index = index + 1
end

* worst per cell and of all
let pm_n23 = vecmin(pms[0, 1])
let pm_n1 = vecmin(pms[2, 3])
let pm_p4 = vecmin(pms[4, 7])
let pm_pr = vecmin(pms[8, 9])
let pm_mr = vecmin(pms[10, 15])
let pm_vdda = pms[16]
let worst = vecmin(pms)
let level = op1.vdda_v
echo "pm_n23_deg = $&pm_n23"
echo "pm_n1_deg = $&pm_n1"
echo "pm_p4_deg = $&pm_p4"
echo "pm_pr_deg = $&pm_pr"
echo "pm_mr_deg = $&pm_mr"
echo "pm_vdda_deg = $&pm_vdda"
echo "vdda_v = $&level"
echo "phase_margin_deg = $&worst"
if failed > 0
  echo "loops without a phase margin: $&failed"
  quit 1
end
.endc

.end
