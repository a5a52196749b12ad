ota_loop: noise, step settling and loop gain of the OTA and its CMFB in the amplification network
* ------------------------------------------------------------------------------------------------
* ota_loop.sp  OTA and CMFB in the flip-around network
* ------------------------------------------------------------------------------------------------
* The dc value of each source holds p2 with the DAC at VCM, for op, noise and ac. The transient
* starts in p1 and runs three periods. The first p2 ends on a full-scale residue of -0.8 V, so the
* p1 that follows must reset the OTA and refresh the class-AB loads from that state. The second
* p2 steps the DAC by +0.8 V differential at 0.5 ns after the sampling instant plus the decision
* time, and holds for 100 ns, so it ends on a residue of +0.8 V. The third p2 steps the DAC by
* -0.8 V after its p1. Each measured step is read 25 ns after its sampling instant and again
* 100 ns after it, still in p2.
* Each capacitor has a noiseless resistor of tau/C across it, in series with its voltage of p1,
* so every node held by capacitors has a DC path that keeps the charge of p1, and the network's
* ratios hold down to DC. Cf's path follows the outputs' difference only. A path that followed
* their common mode would let the pair's input common mode follow the outputs' at DC, a positive
* common-mode loop that the stage, whose summing nodes are reset in every p1, does not have, and
* the operating point latched on it at ss_m40. The CMFB's sense node has a path to the outputs,
* so the operating point puts it at the output common mode, where its refresh capacitors hold it
* over the periods. The coupled gates of the class-AB loads have a noiseless 1 Gohm path to vbab
* for the same reason.

.include ../netlists/network.spice

.param supply        = {vdd}
.param output_cm     = 0.75
.param reference_p   = 1.15
.param reference_n   = 0.35
.param ibias_ref     = 10u
.param tau           = 10u
.param sense_c       = 0.3p

* clock, with each instant at the middle of its edge
.param edge              = 0.1n
.param period            = 50n
.param half_period       = 25n
.param p1_length         = 24.8n
.param hold              = 100n
.param previous_sampling = 2n
.param sampling          = {previous_sampling + period}

.param previous_reset    = {previous_sampling + 0.2n}
.param previous_p2       = {previous_sampling + 0.5n}
.param previous_dac      = {previous_sampling + 0.5n + decision}
.param previous_end      = {previous_sampling + half_period}
.param p1_start          = {sampling + 0.2n - p1_length}
.param reset_end         = {sampling + 0.2n}
.param p2_start          = {sampling + 0.5n}
.param dac_start         = {sampling + 0.5n + decision}
.param first_end         = {sampling + hold + 1n}
.param second_sampling   = {first_end + 0.4n + p1_length - 0.2n}
.param second_p1_start   = {second_sampling + 0.2n - p1_length}
.param second_reset_end  = {second_sampling + 0.2n}
.param second_p2_start   = {second_sampling + 0.5n}
.param second_dac_start  = {second_sampling + 0.5n + decision}

.csparam previous_read   = {previous_end - edge/2}
.csparam open_time       = {sampling + edge/2}
.csparam p2_time         = {p2_start}
.csparam dac_time        = {dac_start}
.csparam read_time       = {sampling + half_period}
.csparam settled_time    = {sampling + hold}
.csparam second_p2_time  = {second_p2_start}
.csparam second_read     = {second_sampling + half_period}
.csparam second_settled  = {second_sampling + hold}
.csparam stage_over_dac  = {(cs_units + cf_units)/cs_units}

vdd    vdd       0  {supply}
vss    vss       0  0
iref   vdd       ibias  {ibias_ref}
vcmi   cmi       0  {input_cm}
vvcm   vcm       0  {output_cm}
vretp  return_p  0  0
vretn  return_n  0  0

* clock phases, and DAC levels that swap at the start of each p1 while the DAC switches are open
vp1    p1     0  dc 0         pwl(0 {supply}
+                             {previous_reset - edge/2} {supply} {previous_reset + edge/2} 0
+                             {p1_start - edge/2} 0 {p1_start + edge/2} {supply}
+                             {reset_end - edge/2} {supply} {reset_end + edge/2} 0
+                             {second_p1_start - edge/2} 0 {second_p1_start + edge/2} {supply}
+                             {second_reset_end - edge/2} {supply} {second_reset_end + edge/2} 0)
vp1b   p1_b   0  dc {supply}  pwl(0 0
+                             {previous_reset - edge/2} 0 {previous_reset + edge/2} {supply}
+                             {p1_start - edge/2} {supply} {p1_start + edge/2} 0
+                             {reset_end - edge/2} 0 {reset_end + edge/2} {supply}
+                             {second_p1_start - edge/2} {supply} {second_p1_start + edge/2} 0
+                             {second_reset_end - edge/2} 0 {second_reset_end + edge/2} {supply})
vp1e   p1e    0  dc 0         pwl(0 {supply}
+                             {previous_sampling - edge/2} {supply} {previous_sampling + edge/2} 0
+                             {p1_start - edge/2} 0 {p1_start + edge/2} {supply}
+                             {sampling - edge/2} {supply} {sampling + edge/2} 0
+                             {second_p1_start - edge/2} 0 {second_p1_start + edge/2} {supply}
+                             {second_sampling - edge/2} {supply} {second_sampling + edge/2} 0)
vp1eb  p1e_b  0  dc {supply}  pwl(0 0
+                             {previous_sampling - edge/2} 0 {previous_sampling + edge/2} {supply}
+                             {p1_start - edge/2} {supply} {p1_start + edge/2} 0
+                             {sampling - edge/2} 0 {sampling + edge/2} {supply}
+                             {second_p1_start - edge/2} {supply} {second_p1_start + edge/2} 0
+                             {second_sampling - edge/2} 0 {second_sampling + edge/2} {supply})
vp2    p2     0  dc {supply}  pwl(0 0
+                             {previous_p2 - edge/2} 0 {previous_p2 + edge/2} {supply}
+                             {previous_end - edge/2} {supply} {previous_end + edge/2} 0
+                             {p2_start - edge/2} 0 {p2_start + edge/2} {supply}
+                             {first_end - edge/2} {supply} {first_end + edge/2} 0
+                             {second_p2_start - edge/2} 0 {second_p2_start + edge/2} {supply})
vp2b   p2_b   0  dc 0         pwl(0 {supply}
+                             {previous_p2 - edge/2} {supply} {previous_p2 + edge/2} 0
+                             {previous_end - edge/2} 0 {previous_end + edge/2} {supply}
+                             {p2_start - edge/2} {supply} {p2_start + edge/2} 0
+                             {first_end - edge/2} 0 {first_end + edge/2} {supply}
+                             {second_p2_start - edge/2} {supply} {second_p2_start + edge/2} 0)
vp2d   p2d    0  dc {supply}  pwl(0 0
+                             {previous_dac - edge/2} 0 {previous_dac + edge/2} {supply}
+                             {previous_end - edge/2} {supply} {previous_end + edge/2} 0
+                             {dac_start - edge/2} 0 {dac_start + edge/2} {supply}
+                             {first_end - edge/2} {supply} {first_end + edge/2} 0
+                             {second_dac_start - edge/2} 0 {second_dac_start + edge/2} {supply})
vp2db  p2d_b  0  dc 0         pwl(0 {supply}
+                             {previous_dac - edge/2} {supply} {previous_dac + edge/2} 0
+                             {previous_end - edge/2} 0 {previous_end + edge/2} {supply}
+                             {dac_start - edge/2} {supply} {dac_start + edge/2} 0
+                             {first_end - edge/2} 0 {first_end + edge/2} {supply}
+                             {second_dac_start - edge/2} {supply} {second_dac_start + edge/2} 0)
vdacp  dac_p  0  dc {output_cm} ac 0  pwl(0 {reference_p} {p1_start - edge/2} {reference_p} {p1_start + edge/2} {reference_n}
+                                     {second_p1_start - edge/2} {reference_n} {second_p1_start + edge/2} {reference_p})
vdacn  dac_n  0  dc {output_cm}       pwl(0 {reference_n} {p1_start - edge/2} {reference_n} {p1_start + edge/2} {reference_p}
+                                     {second_p1_start - edge/2} {reference_p} {second_p1_start + edge/2} {reference_n})

* Each half's summing node drives the OTA input that inverts its own output.
xbias ibias vbp vbpc vbnc vbab vdd vss bias
xota  gate_n gate_p outp outn cmc vbp vbpc ibias vbnc vbab p1 p1_b p1e p1e_b return_p return_n vdd vss ota
xcmfb outp outn vcm sense cmc ibias vbpc p1 p1_b p2 p2_b vdd vss cmfb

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
cload_p  outp   0      {cload}
cload_n  outn   0      {cload}

* sampling switches of p1
* Ideal switches of 100 ohm stand in for the sampler, which is not built yet. Their p1 settles
* the network to well under a microvolt, and they inject no charge.
.model sampler_switch sw vt = {supply/2} vh = 0 ron = 100 roff = 1e12
sbottom_cs_p  cs_p   vcm  p1   0  sampler_switch
sbottom_cs_n  cs_n   vcm  p1   0  sampler_switch
sbottom_cf_p  cf_p   vcm  p1   0  sampler_switch
sbottom_cf_n  cf_n   vcm  p1   0  sampler_switch
stop_p        sum_p  cmi  p1e  0  sampler_switch
stop_n        sum_n  cmi  p1e  0  sampler_switch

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
rcs_p       sum_p           cs_dc_p  {tau/cs_nominal}  noisy=0
rcs_n       sum_n           cs_dc_n  {tau/cs_nominal}  noisy=0
rcf_p       sum_p           cf_dc_p  {tau/cf_nominal}  noisy=0
rcf_n       sum_n           cf_dc_n  {tau/cf_nominal}  noisy=0
vcs_p       cs_dc_p         cs_p     {input_cm - output_cm}
vcs_n       cs_dc_n         cs_n     {input_cm - output_cm}
ecf_p       cf_dc_p         0        value = {input_cm + (v(outp) - v(outn))/2}
ecf_n       cf_dc_n         0        value = {input_cm - (v(outp) - v(outn))/2}
rcp_p       sum_p           cmi      {tau/cp}          noisy=0
rcp_n       sum_n           cmi      {tau/cp}          noisy=0
rsense_p    outp            sense    {2*tau/sense_c}   noisy=0
rsense_n    outn            sense    {2*tau/sense_c}   noisy=0
rcoupled_p  xota.coupled_p  vbab     1g                noisy=0
rcoupled_n  xota.coupled_n  vbab     1g                noisy=0

* solver
* Use KLU, which cuts this bench's run on the extracted netlists to about a third. ngspice's
* noise analysis does not support KLU, so the control block switches to Sparse for it alone.
.options klu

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

* the supply carries the OTA, its bias, the CMFB and the bias reference current
let supply = -vdd#branch*1000
echo "supply_ma = $&supply"

* OTA noise from 1 kHz to 100 GHz, less the switches' share, over the stage gain
* The stage gain is the DAC's gain at 1 kHz times (Cs + Cf)/Cs.
reset
option sparse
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
+            + onoise_total_sbottom_cs_p^2 + onoise_total_sbottom_cs_n^2 + onoise_total_sbottom_cf_p^2
+            + onoise_total_sbottom_cf_n^2 + onoise_total_stop_p^2 + onoise_total_stop_n^2
let output_noise = onoise_total*1e6
let switch_noise = sqrt(switches)*1e6
let ota_noise    = sqrt(onoise_total^2 - switches)/$gain*1e6
echo "output_noise_uvrms = $&output_noise"
echo "switch_noise_uvrms = $&switch_noise"
echo "ota_noise_uvrms = $&ota_noise"

* loop gain by Tian's method: voltage injection, then current injection
reset
option klu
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

* previous period, p1, then the two measured steps, each read 25 ns after its sampling instant and
* again 100 ns after it, still in p2
* A 50 ps step moves step_error_mv by about 1 uV from the 100 ps step, on the schematic and on
* the extracted netlists at tt_27.
let stop = second_settled + 1e-9
tran 100p $&stop
let residue   = v(outp) - v(outn)
let common    = (v(outp) + v(outn))/2 - 0.75
let excursion = abs(common)
let coupled   = v(xota.coupled_p) - v(xota.coupled_n)
let first     = v(xota.first_p) - v(xota.first_n)
meas tran early_up find residue at = $&read_time
meas tran settled_up find residue at = $&settled_time
meas tran early_down find residue at = $&second_read
meas tran settled_down find residue at = $&second_settled
let step_error_up   = abs(early_up - settled_up)*1000
let step_error_down = abs(early_down - settled_down)*1000
echo "step_error_up_mv = $&step_error_up"
echo "step_error_down_mv = $&step_error_down"
let step_error = step_error_up
if step_error_down > step_error
  let step_error = step_error_down
end
echo "step_error_mv = $&step_error"

* largest error from each read on, which a ringing residue can hide from the single read
let deviation_up   = abs(residue - settled_up)
let deviation_down = abs(residue - settled_down)
meas tran peak_up max deviation_up from = $&read_time to = $&settled_time
meas tran peak_down max deviation_down from = $&second_read to = $&second_settled
let step_peak_mv = peak_up*1000
if peak_down > peak_up
  let step_peak_mv = peak_down*1000
end
echo "step_peak_mv = $&step_peak_mv"

* the sinks' bias at each read, and its largest excursion in each measured p2, against its value
* 100 ns after the sampling instant
let sink_bias = v(ibias)
meas tran vbn_settled_up find sink_bias at = $&settled_time
meas tran vbn_settled_down find sink_bias at = $&second_settled
meas tran vbn_read_up find sink_bias at = $&read_time
meas tran vbn_read_down find sink_bias at = $&second_read
let vbn_off_up   = abs(sink_bias - vbn_settled_up)
let vbn_off_down = abs(sink_bias - vbn_settled_down)
meas tran vbn_kick_up max vbn_off_up from = $&p2_time to = $&settled_time
meas tran vbn_kick_down max vbn_off_down from = $&second_p2_time to = $&second_settled
let vbn_read_mv = abs(vbn_read_up - vbn_settled_up)*1000
if abs(vbn_read_down - vbn_settled_down)*1000 > vbn_read_mv
  let vbn_read_mv = abs(vbn_read_down - vbn_settled_down)*1000
end
let vbn_kick_mv = vbn_kick_up*1000
if vbn_kick_down > vbn_kick_up
  let vbn_kick_mv = vbn_kick_down*1000
end
echo "vbn_read_mv = $&vbn_read_mv"
echo "vbn_kick_mv = $&vbn_kick_mv"

* slew time of the rising step
* The rising step's residue runs from about 0 V to +0.8 V. Half of it, +0.4 V, lies on the slewing
* part at every corner where the loop's time constant times the slew rate stays under 0.4 V, so
* the time from the middle of the DAC switches' closing edge to the residue's first rise through
* +0.4 V scales with the slewing current. predict.py gives the same time from its slew-then-linear
* model, and check-prediction compares the two.
meas tran slew_cross when residue = 0.4 rise = 1 from = $&dac_time
let slew_time_ns = (slew_cross - dac_time)*1e9
echo "slew_time_ns = $&slew_time_ns"

* residues before each measured step, which must reach -0.8 V and +0.8 V within 20 mV
meas tran previous_residue find residue at = $&previous_read
echo "previous_residue_v = $&previous_residue"
echo "up_residue_v = $&settled_up"
if abs(previous_residue + 0.8) > 0.02
  echo "residue check failed: previous residue $&previous_residue V is more than 20 mV from -0.8 V"
  let failures = failures + 1
end
if abs(settled_up - 0.8) > 0.02
  echo "residue check failed: residue $&settled_up V after the rising step is more than 20 mV from +0.8 V"
  let failures = failures + 1
end

* second-stage current of each side, at the end of the previous p2 and at each read
meas tran previous_p find i(vretp) at = $&previous_read
meas tran previous_n find i(vretn) at = $&previous_read
meas tran read_p find i(vretp) at = $&read_time
meas tran read_n find i(vretn) at = $&read_time
meas tran read_down_p find i(vretp) at = $&second_read
meas tran read_down_n find i(vretn) at = $&second_read
let second_previous_p = previous_p*1e6
let second_previous_n = previous_n*1e6
let second_p          = read_p*1e6
let second_n          = read_n*1e6
let second_down_p     = read_down_p*1e6
let second_down_n     = read_down_n*1e6
echo "second_prev_p_ua = $&second_previous_p"
echo "second_prev_n_ua = $&second_previous_n"
echo "second_p_ua = $&second_p"
echo "second_n_ua = $&second_n"
echo "second_down_p_ua = $&second_down_p"
echo "second_down_n_ua = $&second_down_n"

* output common mode at each read and its largest excursion in the measured p2s
meas tran read_cm find common at = $&read_time
meas tran read_down_cm find common at = $&second_read
meas tran cm_peak_up max excursion from = $&p2_time to = $&settled_time
meas tran cm_peak_down max excursion from = $&second_p2_time to = $&second_settled
let output_cm      = read_cm*1000
let output_cm_down = read_down_cm*1000
let cm_excursion   = cm_peak_up*1000
if cm_peak_down > cm_peak_up
  let cm_excursion = cm_peak_down*1000
end
echo "output_cm_mv = $&output_cm"
echo "output_cm_down_mv = $&output_cm_down"
echo "cm_excursion_mv = $&cm_excursion"

* differential voltages that the reset and the refresh leave when p1e has fallen
meas tran refresh_offset find coupled at = $&open_time
meas tran reset_output find residue at = $&open_time
meas tran reset_first find first at = $&open_time
let refresh_offset_mv = refresh_offset*1000
let reset_output_mv   = reset_output*1000
let reset_first_mv    = reset_first*1000
echo "refresh_offset_mv = $&refresh_offset_mv"
echo "reset_output_mv = $&reset_output_mv"
echo "reset_first_mv = $&reset_first_mv"

* CPU time of this run
shell python3 $ROOT/benches/run_cpu.py

if failures > 0
  echo "ota_loop: $&failures check(s) failed"
  quit 1
end
.endc
.end
