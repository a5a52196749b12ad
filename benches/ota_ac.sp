ota_ac: open-loop gain, unity-gain frequency and phase margins of the OTA
* ------------------------------------------------------------------------------------------------
* ota_ac.sp  OTA open-loop ac bench with bench-held common modes
* ------------------------------------------------------------------------------------------------
* The differential output is set by a servo through a 0.16 nHz low-pass, so .op lands on the
* chosen output and .ac sees the open loop. The output common mode is held by an ideal loop on
* cmc. The inputs are driven. The class-AB loads' coupled gates, held only by capacitors while
* the refresh is open, have a noiseless 1 Gohm path to vbab. Below that path's corner, about
* 70 Hz, the second stage works as class A, so the gain is read at 1 kHz.

.param supply        = {vdd}
.param output_cm     = 0.75
.param input_cm      = 0.5
.param load          = 2.7p
.param ibias_ref     = 10u
.param target        = 0

vdd   vdd   0  {supply}
vss   vss   0  0
iref  vdd   ibias  {ibias_ref}
vp1   p1    0  0
vp1b  p1_b  0  {supply}
vp1e  p1e   0  0
vp1eb p1e_b 0  {supply}
vretp return_p 0 0
vretn return_n 0 0

xbias ibias vbp vbpc vbnc vbab vdd vss bias
xota  inp inn outp outn cmc vbp vbpc ibias vbnc vbab p1 p1_b p1e p1e_b return_p return_n vdd vss ota

* DC paths of the coupled gates
rcoupled_p  xota.coupled_p  vbab  1g  noisy=0
rcoupled_n  xota.coupled_n  vbab  1g  noisy=0

* differential servo
eerror  error  0  value = {v(outp) - v(outn) - target}
rservo  error  servo  1e9
cservo  servo  0      1
vac     acin   0  dc 0 ac 1
einp    inp    0  value = {input_cm - 0.5*v(servo) + 0.5*v(acin)}
einn    inn    0  value = {input_cm + 0.5*v(servo) - 0.5*v(acin)}

* common-mode loop
ecm     cmc    0  value = {max(0, min(supply, 0.9 - 20*((v(outp) + v(outn))/2 - output_cm)))}

cloadp  outp   0  {load}
cloadn  outn   0  {load}

* solver
* Keep Sparse. With KLU the operating point at tt_27 on the drawn OTA, reached only by the
* transient op after gmin and source stepping failed, sat 0.67 V off the servo's -0.8 V target.

.control
set num_threads = 1
let failures = 0

foreach swing 0 0.8 -0.8
  alterparam target = $swing
  reset
  op
* intended operating point: input 0.5 V, output 0.75 V, within 50 mV
  let input_cm_op  = (v(inp) + v(inn))/2
  let output_cm_op = (v(outp) + v(outn))/2
  let output_dm_op = v(outp) - v(outn)
  echo "op: target $swing V, input cm $&input_cm_op V, output cm $&output_cm_op V, output dm $&output_dm_op V"
  if abs(input_cm_op - 0.5) > 0.05
    echo "op check failed: input common mode $&input_cm_op V is more than 50 mV from 0.5 V"
    let failures = failures + 1
  end
  if abs(output_cm_op - 0.75) > 0.05
    echo "op check failed: output common mode $&output_cm_op V is more than 50 mV from 0.75 V"
    let failures = failures + 1
  end
  if abs(output_dm_op - $swing) > 0.01
    echo "op check failed: differential output $&output_dm_op V missed its target"
    let failures = failures + 1
  end

* the supply carries the OTA, its bias and the bias reference current
  if $swing = 0
    let supply = -vdd#branch*1000
    echo "supply_ma = $&supply"
  end

  ac dec 20 1 10g
  let gain = vdb(outp, outn)
  let phase = 180/pi*cph(v(outp) - v(outn))
  meas ac gain_dc find gain at = 1k
  echo "dc_gain_db = $&gain_dc"
  if $swing = 0
    meas ac unity when gain = 0
    meas ac phase_unity find phase when gain = 0
    let ugf = unity/1e6
    let pm = 180 + phase_unity
    echo "ugf_mhz = $&ugf"
    echo "pm_deg = $&pm"
*   the loop at the planned feedback factor of 0.45 crosses where the open-loop gain is 6.94 dB
    meas ac crossing when gain = 6.94
    meas ac phase_crossing find phase when gain = 6.94
    meas ac pole when phase = -135
    let crossing_mhz = crossing/1e6
    let pm_beta = 180 + phase_crossing
    let second_pole = pole/1e6
    echo "crossover_beta_mhz = $&crossing_mhz"
    echo "pm_beta_deg = $&pm_beta"
    echo "second_pole_mhz = $&second_pole"
  end
end

* CPU time of this run
shell python3 $ROOT/benches/run_cpu.py

if failures > 0
  echo "ota_ac: $&failures operating-point check(s) failed"
  quit 1
end
.endc
.end
