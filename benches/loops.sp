loops testbench: phase margin of every memory cell's sampling loop
* ===========================================================================
* loops.sp  phase margin of the memory cells' sampling loops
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
set loops = ( n23_c n23_f n1_c n1_f p4_c p4_f p4_cb_c p4_cb_f pr_c pr_f mr_c mr_f mr_dark_c mr_dark_f mr_cb_c mr_cb_f )
set breaks = ( $loops n23_c_n3 n23_f_n3 )

* each loop's own gate switch in the block
set switches = ( xn23c.xdivider.xn2.xsc xn23f.xdivider.xn2.xsf
+ xn1c.xdivider.xn1.xsc xn1f.xdivider.xn1.xsf
+ xp4c.xdivider.xp4.xsc xp4f.xdivider.xp4.xsf xp4bc.xdivider.xp4.xsc xp4bf.xdivider.xp4.xsf
+ xprc.xdivider.xpr.xsc xprf.xdivider.xpr.xsf
+ xmrc.xinput.xsc xmrf.xinput.xsf xmrdc.xinput.xsc xmrdf.xinput.xsf
+ xmrbc.xinput.xsc xmrbf.xinput.xsf )

* saved vectors
foreach loop $loops
  save xb{$loop}.forward xb{$loop}.back v.xb{$loop}.vinj#branch
end

* operating point
op
foreach loop $loops
  let node_{$loop} = v(xb{$loop}.back)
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
let pms = vector(16)
let failed = 0
let index = 0
foreach loop $loops
  let position = index + 1
  set position = "$&position"
  set origin = $switches[$position]

  * the copy against the block's own switch, both halves
  let copied = 1
  foreach half xmn.nsg13_lv_nmos xmp.nsg13_lv_pmos
    foreach size w l nf
      let block = -1
      let copy = -2
      let block = @n.{$origin}.{$half}[{$size}]
      let copy = @n.xb{$loop}.xsg.{$half}[{$size}]
      if abs(block - copy) > 1e-6*abs(copy)
        let copied = 0
      end
    end
  end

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
  if copied = 0
    echo "{$loop}: the copied gate switch differs in size from $origin"
    let pm = -1e9
  end
  if abs(phase0) > 90
    echo "{$loop}: positive feedback at 1 kHz, phase $&phase0 deg"
    let pm = -1e9
  end
  if pm > 1e8 & copied = 1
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
let worst = vecmin(pms)
echo "pm_n23_deg = $&pm_n23"
echo "pm_n1_deg = $&pm_n1"
echo "pm_p4_deg = $&pm_p4"
echo "pm_pr_deg = $&pm_pr"
echo "pm_mr_deg = $&pm_mr"
echo "phase_margin_deg = $&worst"
if failed > 0
  echo "loops without a phase margin: $&failed"
  quit 1
end
.endc

.end
