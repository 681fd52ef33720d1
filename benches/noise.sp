noise testbench: sampled noise of every fine sampling loop, estimate at the last decision
* ===========================================================================
* noise.sp  sampled noise estimate at the last decision
* ===========================================================================

.option num_threads=1
* KLU gives wrong noise figures
.option sparse

.include sampling_loops.inc

* .noise needs an input with an AC value, and none of the cores has one.
* This source drives nothing, so only output noise is read.
Vnoise_input  noise_input  0  dc 0 ac 1

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

* An S2I cell keeps the noise of its fine phase, because the fine step
* measures and cancels what the coarse phase froze. The fine memory's gate
* is frozen against VDDA, on which its hold capacitor and source sit, when
* its switch opens, so the variance of its VSG is the integral of the
* closed loop's output noise, and the held current carries gm times its
* rms. The band ends at 1 GHz, where the hold capacitor has filtered the
* loop's noise and above which the solution is erratic (see the loops
* bench). It starts at 125 kHz, one conversion, because slower noise of a
* memory device is the same when it samples and when it delivers and
* cancels. The cell that delivers is live in the loop, so its channel
* noise counts with the cell that receives.

.control

* fine loops, the gate they freeze and the memory device that delivers
set loops = ( n23 p4 n1 pr mr mr_dark p4_cb mr_cb )
set gates = ( xn23f.xdivider.xn3.gf xp4f.xdivider.p4_gf xn1f.xdivider.xn1.gf
+ xprf.xdivider.pr_gf xmrf.xinput.gf xmrdf.xinput.gf xp4bf.xdivider.p4_gf xmrbf.xinput.xres.gf )
set rails = ( xn23f.vdda xp4f.vdda xn1f.vdda xprf.vdda xmrf.vdda xmrdf.vdda xp4bf.vdda xmrbf.vdda )
set devices = ( xn23f.xdivider.xn3.xmf xp4f.xdivider.xp4.xmf xn1f.xdivider.xn1.xmf
+ xprf.xdivider.xpr.xmf xmrf.xinput.xmf xmrdf.xinput.xmf xp4bf.xdivider.xp4.xmf xmrbf.xinput.xres.xmf )

op

* An operating point from ngspice's transient fallback leaves the rails
* far from regulation, so the VDDA of every core that the estimate reads
* must sit within 20 mV of the regulator core's and above 0.5 V.
let reference = v(xreg.vdda)
let misplaced = 0
foreach rail $rails
  let level = v($rail)
  if level < 0.5 or abs(level - reference) > 0.02
    echo "$rail at $&level V against $&reference V, no valid operating point"
    let misplaced = misplaced + 1
  end
end
if misplaced > 0
  quit 1
end

let gms = vector(8)
let index = 0
foreach device $devices
  let gms[index] = @n.{$device}.nsg13_lv_pmos[gm]
  let index = index + 1
end
let gms = abs(gms)

* sampled current per loop, nA rms
let sigma = vector(8)
let index = 0
foreach gate $gates
  let position = index + 1
  set position = "$&position"
  set rail = $rails[$position]
  noise v($gate, $rail) vnoise_input dec 20 125k 1g
  let vrms = onoise_total
  set vrms = "$&vrms"
  setplot op1
  let gate_uv = $vrms*1e6
  let gm_us = gms[index]*1e6
  let current = gms[index]*$vrms*1e9
  let sigma[index] = current
  let index = index + 1
  set loop = $loops[$&index]
  echo "{$loop}: gm $&gm_us uS, gate $&gate_uv uV rms"
  echo "{$loop}_na_rms = $&current"
end

* Each division adds N3's sample in bit-cycles 0 and 3, half of P4's and
* N1's, and PR's copy, and inherits half of the division before it. With
* every bit a 1, the rounding decision carries the input sample, eight
* residue subtractions and every division k with weight 2 - 2^(k-9).
* All figures are the full-scale ones of bit 1, the largest currents.
let division = sqrt(2*sigma[0]^2 + (sigma[1]^2 + sigma[2]^2)/4 + sigma[3]^2)
let subtraction = sqrt(sigma[6]^2 + sigma[7]^2)
let weights = 0
let bit = 1
while bit le 9
  let weights = weights + (2 - 2^(bit - 9))^2
  let bit = bit + 1
end
let input = vecmax(sigma[4, 5])
let decision = sqrt(input^2 + 8*subtraction^2 + weights*division^2)
let lsb = decision/156.25
echo "estimate from .noise of each fine sampling loop; transients carry no device noise"
echo "division_na_rms = $&division"
echo "subtraction_na_rms = $&subtraction"
echo "decision_na_rms = $&decision"
echo "decision_lsb_rms = $&lsb"
.endc

.end
