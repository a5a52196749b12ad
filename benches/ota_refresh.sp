ota_refresh: recovery of displaced class-AB coupled gates within one p1
* ------------------------------------------------------------------------------------------------
* ota_refresh.sp  start-up of the class-AB refresh from displaced coupled gates
* ------------------------------------------------------------------------------------------------
* The transient starts in p1 with the OTA in reset and the refresh closed. One coupled gate
* starts 0.3 V above the vbab of the undisturbed operating point and the other 0.3 V below it.
* The run lasts one p1, and each gate is read against vbab as p1e starts to fall. A second run
* swaps the directions, so that each side recovers from above and from below.

.param supply        = {vdd}
.param output_cm     = 0.75
.param input_cm      = 0.5
.param load          = 1.6p
.param ibias_ref     = 10u
.param cm_gain       = 1
.param cm_time       = 1u
.param cmc_rest      = 0.9

* The control block sets coupled_bias to the operating point's vbab and steps displacement.
.param displacement  = 0.3
.param coupled_bias  = 0.9

* clock, with each instant at the middle of its edge
.param edge          = 0.1n
.param p1_length     = 24.8n
.param sampling      = {p1_length - 0.2n}

* Read as p1e starts to fall: the edge's charge injection kicks vbab by tens of millivolts, which
* the gates, cut off during the edge, do not follow.
.csparam open_time   = {sampling - edge/2}
.csparam stop_time   = {p1_length + edge}

vdd    vdd       0  {supply}
vss    vss       0  0
iref   vdd       ibias  {ibias_ref}
vcmi   cmi       0  {input_cm}
vretp  return_p  0  0
vretn  return_n  0  0

vp1    p1     0  pwl(0 {supply} {p1_length - edge/2} {supply} {p1_length + edge/2} 0)
vp1b   p1_b   0  pwl(0 0 {p1_length - edge/2} 0 {p1_length + edge/2} {supply})
vp1e   p1e    0  pwl(0 {supply} {sampling - edge/2} {supply} {sampling + edge/2} 0)
vp1eb  p1e_b  0  pwl(0 0 {sampling - edge/2} 0 {sampling + edge/2} {supply})

xbias ibias vbp vbpc vbnc vbab vdd vss bias
xota  cmi cmi outp outn cmc vbp vbpc ibias vbnc vbab p1 p1_b p1e p1e_b return_p return_n vdd vss ota

cload_p  outp  0  {load}
cload_n  outn  0  {load}

* displaced coupled gates
.ic v(xota.coupled_p) = {coupled_bias + displacement}  v(xota.coupled_n) = {coupled_bias - displacement}

* common-mode loop, as in ota_loop
ecm   cmc     0  value = {max(0, min(supply, cmc_rest + v(cmhold) - cm_gain*((v(outp) + v(outn))/2 - output_cm)))}
gcm   cmhold  0  value = {((v(outp) + v(outn))/2 - output_cm)*1n/cm_time}
ccm   cmhold  0  1n
rcm   cmhold  0  1meg  noisy=0

* solver
* Use KLU, which cuts this bench's run on the extracted netlists to about a fifth.
.options klu

.control
set num_threads = 1
let failures = 0
let bias_op  = 0
let above    = 0
let below    = 0

* undisturbed vbab in p1, the coupled gates' p2 bias
op
let bias_op = v(vbab)
echo "op: vbab $&bias_op V, outputs $&v(outp) V and $&v(outn) V"
alterparam coupled_bias = $&bias_op

* each side displaced up, then down
foreach displaced 0.3 -0.3
  alterparam displacement = $displaced
  reset
* A 20 ps step moves each figure by less than 10 uV.
  tran 100p $&stop_time
  let coupled_p = v(xota.coupled_p)
  let coupled_n = v(xota.coupled_n)
  let error_p   = coupled_p - v(vbab)
  let error_n   = coupled_n - v(vbab)

* the displacement must be in place at the start
  let shift   = $displaced
  let start_p = coupled_p[0] - bias_op - shift
  let start_n = coupled_n[0] - bias_op + shift
  if abs(start_p) > 0.01
    echo "start check failed: coupled_p starts $&start_p V off its displaced value"
    let failures = failures + 1
  end
  if abs(start_n) > 0.01
    echo "start check failed: coupled_n starts $&start_n V off its displaced value"
    let failures = failures + 1
  end

  meas tran left_p find error_p at = $&open_time
  meas tran left_n find error_n at = $&open_time
  if shift > 0
    let left_above = abs(left_p)
    let left_below = abs(left_n)
  else
    let left_above = abs(left_n)
    let left_below = abs(left_p)
  end
  if left_above > above
    let above = left_above
  end
  if left_below > below
    let below = left_below
  end
end

let above_mv = above*1000
let below_mv = below*1000
let error_mv = above_mv
if below_mv > above_mv
  let error_mv = below_mv
end
echo "refresh_above_mv = $&above_mv"
echo "refresh_below_mv = $&below_mv"
echo "refresh_error_mv = $&error_mv"

* CPU time of this run
shell python3 $ROOT/benches/run_cpu.py

if failures > 0
  echo "ota_refresh: $&failures start check(s) failed"
  quit 1
end
.endc
.end
