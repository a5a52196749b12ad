ota_loop: noise, step settling and loop gain of the OTA in the amplification network
* ------------------------------------------------------------------------------------------------
* ota_loop.sp  OTA in the flip-around network, with a bench common-mode loop
* ------------------------------------------------------------------------------------------------
* The dc value of each source holds p2 with the DAC at VCM, for op, noise and ac. The waveforms
* start the transient in p1 and close the DAC switches onto the references at 0.5 ns after the
* sampling instant plus the decision time, a 0.8 V differential step.
* Each capacitor has a noiseless resistor of tau/C across it, in series with its voltage of p1,
* so every node held by capacitors has a DC path that keeps the charge of p1, and the network's
* ratios hold down to DC.

.include ../netlists/network.spice

.param supply        = {vdd}
.param output_cm     = 0.75
.param reference_p   = 1.15
.param reference_n   = 0.35
.param ibias_ref     = 10u
.param tau           = 10u
.param cm_gain       = 1
.param cm_time       = 1u
.param cmc_rest      = 0.9

* clock, with each instant at the middle of its edge
.param sampling      = 2n
.param edge          = 0.1n
.param reset_end     = {sampling + 0.2n}
.param p2_start      = {sampling + 0.5n}
.param dac_start     = {sampling + 0.5n + decision}
.param hold          = 100n

.csparam read_time      = {sampling + 25n}
.csparam settled_time   = {sampling + hold}
.csparam stage_over_dac = {(cs_units + cf_units)/cs_units}

vdd    vdd    0  {supply}
vss    vss    0  0
iref   vdd    ibias  {ibias_ref}
vcmi   cmi    0  {input_cm}

vp1    p1     0  dc 0         pwl(0 {supply} {reset_end - edge/2} {supply} {reset_end + edge/2} 0)
vp1b   p1_b   0  dc {supply}  pwl(0 0 {reset_end - edge/2} 0 {reset_end + edge/2} {supply})
vp2    p2     0  dc {supply}  pwl(0 0 {p2_start - edge/2} 0 {p2_start + edge/2} {supply})
vp2b   p2_b   0  dc 0         pwl(0 {supply} {p2_start - edge/2} {supply} {p2_start + edge/2} 0)
vp2d   p2d    0  dc {supply}  pwl(0 0 {dac_start - edge/2} 0 {dac_start + edge/2} {supply})
vp2db  p2d_b  0  dc 0         pwl(0 {supply} {dac_start - edge/2} {supply} {dac_start + edge/2} 0)
vdacp  dac_p  0  dc {output_cm} ac 0  pwl(0 {reference_n} 1 {reference_n})
vdacn  dac_n  0  dc {output_cm}       pwl(0 {reference_p} 1 {reference_p})

* Each half's summing node drives the OTA input that inverts its own output.
xbias ibias vbp vbpc vbnc vdd vss bias
xota  gate_n gate_p outp outn cmc vbp vbpc ibias vbnc p1 p1_b vdd vss ota

* loop-gain probes
vprobe_p  sum_p  gate_p  dc 0 ac 0
vprobe_n  sum_n  gate_n  dc 0 ac 0 180
iprobe_p  0      gate_p  dc 0 ac 0
iprobe_n  0      gate_n  dc 0 ac 0 180

* capacitors
xcs_p    sum_p  cs_p   sky130_fd_pr__cap_mim_m3_1 W={mim_side} L={mim_side} m={cs_units} mult={cs_units}
xcs_n    sum_n  cs_n   sky130_fd_pr__cap_mim_m3_1 W={mim_side} L={mim_side} m={cs_units} mult={cs_units}
xcf_p    sum_p  cf_p   sky130_fd_pr__cap_mim_m3_1 W={mim_side} L={mim_side} m={cf_units} mult={cf_units}
xcf_n    sum_n  cf_n   sky130_fd_pr__cap_mim_m3_1 W={mim_side} L={mim_side} m={cf_units} mult={cf_units}
cp_p     sum_p  0      {cp}
cp_n     sum_n  0      {cp}
csense_p outp   sense  {csense}
csense_n outn   sense  {csense}
cload_p  outp   0      {cload}
cload_n  outn   0      {cload}

* flip-around and DAC transmission gates
xflipn_p  cf_p  p2     outp   vss  sky130_fd_pr__nfet_01v8_lvt W={flip_n_w} L={flip_n_l} nf=1 m={flip_n_m} mult={flip_n_m}
xflipp_p  cf_p  p2_b   outp   vdd  sky130_fd_pr__pfet_01v8_lvt W={flip_p_w} L={flip_p_l} nf=1 m={flip_p_m} mult={flip_p_m}
xflipn_n  cf_n  p2     outn   vss  sky130_fd_pr__nfet_01v8_lvt W={flip_n_w} L={flip_n_l} nf=1 m={flip_n_m} mult={flip_n_m}
xflipp_n  cf_n  p2_b   outn   vdd  sky130_fd_pr__pfet_01v8_lvt W={flip_p_w} L={flip_p_l} nf=1 m={flip_p_m} mult={flip_p_m}
xdacn_p   cs_p  p2d    dac_p  vss  sky130_fd_pr__nfet_01v8_lvt W={flip_n_w} L={flip_n_l} nf=1 m={flip_n_m} mult={flip_n_m}
xdacp_p   cs_p  p2d_b  dac_p  vdd  sky130_fd_pr__pfet_01v8_lvt W={flip_p_w} L={flip_p_l} nf=1 m={flip_p_m} mult={flip_p_m}
xdacn_n   cs_n  p2d    dac_n  vss  sky130_fd_pr__nfet_01v8_lvt W={flip_n_w} L={flip_n_l} nf=1 m={flip_n_m} mult={flip_n_m}
xdacp_n   cs_n  p2d_b  dac_n  vdd  sky130_fd_pr__pfet_01v8_lvt W={flip_p_w} L={flip_p_l} nf=1 m={flip_p_m} mult={flip_p_m}

* DC paths
rcs_p     sum_p    cs_dc_p  {tau/cs_nominal}  noisy=0
rcs_n     sum_n    cs_dc_n  {tau/cs_nominal}  noisy=0
rcf_p     sum_p    cf_dc_p  {tau/cf_nominal}  noisy=0
rcf_n     sum_n    cf_dc_n  {tau/cf_nominal}  noisy=0
vcs_p     cs_dc_p  cs_p     {input_cm - output_cm}
vcs_n     cs_dc_n  cs_n     {input_cm - output_cm}
vcf_p     cf_dc_p  cf_p     {input_cm - output_cm}
vcf_n     cf_dc_n  cf_n     {input_cm - output_cm}
rcp_p     sum_p    cmi      {tau/cp}          noisy=0
rcp_n     sum_n    cmi      {tau/cp}          noisy=0
rsense_p  outp     sense    {tau/csense}      noisy=0
rsense_n  outn     sense    {tau/csense}      noisy=0

* common-mode loop
* Keep cm_gain near 1: at 20 the common mode oscillates in the transient. The integrator of
* time constant cm_time leaks below 160 Hz, to a DC gain of 1000.
ecm   cmc     0  value = {max(0, min(supply, cmc_rest + v(cmhold) - cm_gain*(v(sense) - output_cm)))}
gcm   cmhold  0  value = {(v(sense) - output_cm)*1n/cm_time}
ccm   cmhold  0  1n
rcm   cmhold  0  1meg  noisy=0

.control
set num_threads = 1
let failures = 0

* intended operating point in p2: summing nodes 0.5 V and outputs 0.75 V within 50 mV,
* differential output within 10 mV of 0
op
let input_cm_op  = (v(sum_p) + v(sum_n))/2
let output_cm_op = (v(outp) + v(outn))/2
let output_dm_op = v(outp) - v(outn)
echo "op: summing nodes $&v(sum_p) V and $&v(sum_n) V, outputs $&v(outp) V and $&v(outn) V"
if abs(input_cm_op - 0.5) > 0.05
  echo "op check failed: summing-node common mode $&input_cm_op V is more than 50 mV from 0.5 V"
  let failures = failures + 1
end
if abs(output_cm_op - 0.75) > 0.05
  echo "op check failed: output common mode $&output_cm_op V is more than 50 mV from 0.75 V"
  let failures = failures + 1
end
if abs(output_dm_op) > 0.01
  echo "op check failed: differential output $&output_dm_op V is more than 10 mV from 0"
  let failures = failures + 1
end

* the supply carries the OTA, its bias and the bias reference current
let supply = -vdd#branch*1000
echo "supply_ma = $&supply"

* OTA noise from 1 kHz to 100 GHz, less the switches' share, over the stage gain
* The stage gain is the DAC's gain at 1 kHz times (Cs + Cf)/Cs.
alter vdacp acmag = 1
noise v(outp, outn) vdacp dec 10 1k 100g 1
setplot previous
let stage_gain = stage_over_dac*onoise_spectrum[0]/inoise_spectrum[0]
echo "stage_gain = $&stage_gain"
set gain = $&stage_gain
setplot next
let switches = "onoise_total.m.xflipn_p.msky130_fd_pr__nfet_01v8_lvt"^2 + "onoise_total.m.xflipn_n.msky130_fd_pr__nfet_01v8_lvt"^2
+            + "onoise_total.m.xflipp_p.msky130_fd_pr__pfet_01v8_lvt"^2 + "onoise_total.m.xflipp_n.msky130_fd_pr__pfet_01v8_lvt"^2
+            + "onoise_total.m.xdacn_p.msky130_fd_pr__nfet_01v8_lvt"^2  + "onoise_total.m.xdacn_n.msky130_fd_pr__nfet_01v8_lvt"^2
+            + "onoise_total.m.xdacp_p.msky130_fd_pr__pfet_01v8_lvt"^2  + "onoise_total.m.xdacp_n.msky130_fd_pr__pfet_01v8_lvt"^2
let output_noise = onoise_total*1e6
let switch_noise = sqrt(switches)*1e6
let ota_noise    = sqrt(onoise_total^2 - switches)/$gain*1e6
echo "output_noise_uvrms = $&output_noise"
echo "switch_noise_uvrms = $&switch_noise"
echo "ota_noise_uvrms = $&ota_noise"

* loop gain by Tian's method: voltage injection, then current injection
alter vdacp acmag = 0
alter vprobe_p acmag = 1
alter vprobe_n acmag = 1
ac dec 10 1meg 1g
let voltage_loop = -(v(sum_p) - v(sum_n))/(v(gate_p) - v(gate_n))
set voltage_plot = $curplot
alter vprobe_p acmag = 0
alter vprobe_n acmag = 0
alter iprobe_p acmag = 1
alter iprobe_n acmag = 1
ac dec 10 1meg 1g
let injected     = (i(vprobe_p) - i(vprobe_n))/2
let current_loop = -injected/(1 + injected)
let voltage_loop = {$voltage_plot}.voltage_loop
let loop         = (voltage_loop*current_loop - 1)/(voltage_loop + current_loop + 2)
let loop_db      = db(loop)
let loop_phase   = 180/pi*cph(loop)
meas ac crossover when loop_db = 0
meas ac phase_crossover find loop_phase when loop_db = 0
let crossover_mhz = crossover/1e6
let pm = 180 + phase_crossover
echo "crossover_mhz = $&crossover_mhz"
echo "pm_deg = $&pm"

* step, read 25 ns after the sampling instant and again after a hold to 100 ns, still in p2
* A 100 ps step agrees within 10 uV with a 10 ps step at reltol 1e-5.
let stop = settled_time + 1e-9
tran 100p $&stop
let residue = v(outp) - v(outn)
meas tran early find residue at = $&read_time
meas tran settled find residue at = $&settled_time
let step_error = abs(early - settled)*1000
echo "step_error_mv = $&step_error"

if failures > 0
  echo "ota_loop: $&failures operating-point check(s) failed"
  quit 1
end
.endc
.end
