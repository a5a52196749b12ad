cm_loop: common-mode loop gain of the OTA and its CMFB in the amplification network
* ------------------------------------------------------------------------------------------------
* cm_loop.sp  common-mode loop of the OTA and CMFB, probed at cmc
* ------------------------------------------------------------------------------------------------
* The OTA, its bias and the CMFB sit in the flip-around network of ota_loop, held in p2 with the
* DAC at VCM. The loop is broken at cmc, between the CMFB's diode and the OTA's top sources, and
* measured by Tian's method: a voltage injection, then a current injection, each on one node.
* Each capacitor of the network and the CMFB's sense node have a noiseless resistor of tau/C, so
* that the operating point holds the charge of p1. The sense node then sits at the output common
* mode, as the refresh capacitors hold it over the periods. Cf's path follows the outputs'
* difference only, as in ota_loop, so that the pair's input common mode does not follow the
* outputs' at DC.

.include ../netlists/network.spice

.param supply        = {vdd}
.param output_cm     = 0.75
.param reference_p   = 1.15
.param reference_n   = 0.35
.param ibias_ref     = 10u
.param tau           = 10u
.param sense_c       = 0.3p

vdd    vdd       0  {supply}
vss    vss       0  0
iref   vdd       ibias  {ibias_ref}
vcmi   cmi       0  {input_cm}
vvcm   vcm       0  {output_cm}
vretp  return_p  0  0
vretn  return_n  0  0

* phases held in p2
vp1    p1     0  0
vp1b   p1_b   0  {supply}
vp1e   p1e    0  0
vp1eb  p1e_b  0  {supply}
vp2    p2     0  {supply}
vp2b   p2_b   0  0
vdacp  dac_p  0  {output_cm}
vdacn  dac_n  0  {output_cm}

xbias ibias vbp vbpc vbnc vbab vdd vss bias
xota  gate_n gate_p outp outn cmc vbp vbpc ibias vbnc vbab p1 p1_b p1e p1e_b return_p return_n vdd vss ota
xcmfb outp outn vcm sense cmc_cmfb ibias vbpc p1 p1_b p2 p2_b vdd vss cmfb
vsum_p sum_p gate_p 0
vsum_n sum_n gate_n 0

* loop-gain probes at cmc, from the CMFB's diode to the OTA's top sources
vprobe  cmc_cmfb  cmc  dc 0 ac 0
iprobe  0         cmc  dc 0 ac 0

* capacitors
xcs_p    sum_p  cs_p   sky130_fd_pr__cap_mim_m3_1 W={mim_side} L={mim_side} m={cs_units} mult={cs_units}
xcs_n    sum_n  cs_n   sky130_fd_pr__cap_mim_m3_1 W={mim_side} L={mim_side} m={cs_units} mult={cs_units}
xcf_p    sum_p  cf_p   sky130_fd_pr__cap_mim_m3_1 W={mim_side} L={mim_side} m={cf_units} mult={cf_units}
xcf_n    sum_n  cf_n   sky130_fd_pr__cap_mim_m3_1 W={mim_side} L={mim_side} m={cf_units} mult={cf_units}
cp_p     sum_p  0      {cp}
cp_n     sum_n  0      {cp}
cload_p  outp   0      {cload}
cload_n  outn   0      {cload}

* flip-around and DAC transmission gates, closed in p2
xflipn_p  cf_p  p2     outp   vss  sky130_fd_pr__nfet_01v8_lvt W={flip_n_w} L={flip_n_l} nf=1 m={flip_n_m} mult={flip_n_m}
xflipp_p  cf_p  p2_b   outp   vdd  sky130_fd_pr__pfet_01v8_lvt W={flip_p_w} L={flip_p_l} nf=1 m={flip_p_m} mult={flip_p_m}
xflipn_n  cf_n  p2     outn   vss  sky130_fd_pr__nfet_01v8_lvt W={flip_n_w} L={flip_n_l} nf=1 m={flip_n_m} mult={flip_n_m}
xflipp_n  cf_n  p2_b   outn   vdd  sky130_fd_pr__pfet_01v8_lvt W={flip_p_w} L={flip_p_l} nf=1 m={flip_p_m} mult={flip_p_m}
xdacn_p   cs_p  p2     dac_p  vss  sky130_fd_pr__nfet_01v8_lvt W={flip_n_w} L={flip_n_l} nf=1 m={flip_n_m} mult={flip_n_m}
xdacp_p   cs_p  p2_b   dac_p  vdd  sky130_fd_pr__pfet_01v8_lvt W={flip_p_w} L={flip_p_l} nf=1 m={flip_p_m} mult={flip_p_m}
xdacn_n   cs_n  p2     dac_n  vss  sky130_fd_pr__nfet_01v8_lvt W={flip_n_w} L={flip_n_l} nf=1 m={flip_n_m} mult={flip_n_m}
xdacp_n   cs_n  p2_b   dac_n  vdd  sky130_fd_pr__pfet_01v8_lvt W={flip_p_w} L={flip_p_l} nf=1 m={flip_p_m} mult={flip_p_m}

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

.options klu

.control
set num_threads = 1
let failures = 0

* intended operating point in p2: summing nodes 0.5 V and outputs 0.75 V within 50 mV
op
let input_cm_op  = (v(sum_p) + v(sum_n))/2
let output_cm_op = (v(outp) + v(outn))/2
echo "op: summing nodes $&input_cm_op V, outputs $&output_cm_op V, sense $&v(sense) V, cmc $&v(cmc) V"
if abs(input_cm_op - 0.5) > 0.05
  echo "op check failed: summing-node common mode $&input_cm_op V is more than 50 mV from 0.5 V"
  let failures = failures + 1
end
if abs(output_cm_op - 0.75) > 0.05
  echo "op check failed: output common mode $&output_cm_op V is more than 50 mV from 0.75 V"
  let failures = failures + 1
end
let output_cm_offset = (output_cm_op - 0.75)*1000
echo "cm_offset_mv = $&output_cm_offset"

* voltage injection, then current injection
alter vprobe acmag = 1
ac dec 20 10k 1g
let voltage_loop = -v(cmc_cmfb)/v(cmc)
set voltage_plot = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10k 1g
let injected     = i(vprobe)
let current_loop = -injected/(1 + injected)
let voltage_loop = {$voltage_plot}.voltage_loop
let loop         = (voltage_loop*current_loop - 1)/(voltage_loop + current_loop + 2)
let loop_db      = db(loop)
let loop_phase   = 180/pi*cph(loop)

* Below about 100 kHz the network's DC paths, which hold the summing nodes and the sense node
* where p1 left them, make a loop that the switched stage does not have, so the loop's sign is
* judged at 1 MHz, inside its band. cph may start a turn away, so each phase is wrapped into
* (-360, 0] degrees.
meas ac band_db find loop_db at = 1meg
meas ac band_phase find loop_phase at = 1meg
let band_wrapped = band_phase - 360*ceil(band_phase/360)
echo "cm_gain_1mhz_db = $&band_db"
echo "cm_phase_1mhz_deg = $&band_wrapped"
if band_db < 6
  echo "loop check failed: common-mode loop gain $&band_db dB at 1 MHz is under 6 dB"
  let failures = failures + 1
end
if band_wrapped < -180
  echo "loop check failed: common-mode loop phase $&band_wrapped deg at 1 MHz is not negative feedback"
  let failures = failures + 1
end
meas ac crossover when loop_db = 0 fall = last
meas ac phase_crossover find loop_phase when loop_db = 0 fall = last
let crossover_mhz = crossover/1e6
let pm = 180 + phase_crossover - 360*ceil(phase_crossover/360)
echo "cm_crossover_mhz = $&crossover_mhz"
echo "cm_pm_deg = $&pm"

* CPU time of this run
shell python3 $ROOT/benches/run_cpu.py

if failures > 0
  echo "cm_loop: $&failures check(s) failed"
  quit 1
end
.endc
.end
