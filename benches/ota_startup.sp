ota_startup: start-up of the OTA and its CMFB from a supply ramp, in the amplification network
* ------------------------------------------------------------------------------------------------
* ota_startup.sp  OTA, bias and CMFB from zero state under a running clock
* ------------------------------------------------------------------------------------------------
* Every node starts at 0 V. The supply ramps from 0 to its value in 200 ns, and the clock phases,
* the reference current and the reference levels follow it. The clock runs from the start, and
* the DAC's sign alternates each period, so every p2 ends on a full-scale residue of the sign
* opposite the last. The network and its switches are those of ota_loop, without its DC paths.
* The run ends after 20 periods. The stage has reached its periodic steady state when the last
* read matches the read two periods before, which had the same DAC sign.

.include ../netlists/network.spice

.param supply        = {vdd}
.param output_cm     = 0.75
.param reference_p   = 1.15
.param reference_n   = 0.35
.param ibias_ref     = 10u
.param ramp          = 200n
.param edge          = 0.1n
.param period        = 50n
.param p1_length     = 24.8n
.param first_sampling = {ramp + 25n}
.param periods       = 20

.csparam last_read   = {first_sampling + (periods - 1)*period + 25n - edge}
.csparam before_read = {first_sampling + (periods - 3)*period + 25n - edge}
.csparam stop_time   = {first_sampling + (periods - 1)*period + 25n}
.csparam window      = {2*period}

* supply ramp, and a unit ramp that scales the references and the phases with it
vdd    vdd    0  pwl(0 0 {ramp} {supply})
vss    vss    0  0
vunit  unit   0  pwl(0 0 {ramp} 1)
biref  vdd    ibias  i = {ibias_ref*v(unit)}
bvcmi  cmi    0  v = {input_cm*v(unit)}
bvcm   vcm    0  v = {output_cm*v(unit)}
vretp  return_p  0  0
vretn  return_n  0  0

* unit clock phases, each instant at the middle of its edge
vu1    u1     0  pulse(0 1 {first_sampling - p1_length + 0.2n - edge/2} {edge} {edge} {p1_length - edge} {period})
vu1e   u1e    0  pulse(0 1 {first_sampling - p1_length + 0.2n - edge/2} {edge} {edge} {p1_length - 0.2n - edge} {period})
vu2    u2     0  pulse(0 1 {first_sampling + 0.5n - edge/2} {edge} {edge} {24.5n - edge} {period})
vu2d   u2d    0  pulse(0 1 {first_sampling + 0.5n + decision - edge/2} {edge} {edge} {24.5n - decision - edge} {period})
vusign usign  0  pulse(0 1 {first_sampling - p1_length + 0.2n - edge/2} {edge} {edge} {period - edge} {2*period})
bp1    p1     0  v = {v(vdd)*v(u1)}
bp1b   p1_b   0  v = {v(vdd)*(1 - v(u1))}
bp1e   p1e    0  v = {v(vdd)*v(u1e)}
bp1eb  p1e_b  0  v = {v(vdd)*(1 - v(u1e))}
bp2    p2     0  v = {v(vdd)*v(u2)}
bp2b   p2_b   0  v = {v(vdd)*(1 - v(u2))}
bp2d   p2d    0  v = {v(vdd)*v(u2d)}
bp2db  p2d_b  0  v = {v(vdd)*(1 - v(u2d))}
bdacp  dac_p  0  v = {v(unit)*(reference_n + (reference_p - reference_n)*v(usign))}
bdacn  dac_n  0  v = {v(unit)*(reference_p - (reference_p - reference_n)*v(usign))}

* Each half's summing node drives the OTA input that inverts its own output.
xbias ibias vbp vbpc vbnc vbab vdd vss bias
xota  sum_n sum_p outp outn cmc vbp vbpc ibias vbnc vbab p1 p1_b p1e p1e_b return_p return_n vdd vss ota
xcmfb outp outn vcm sense cmc ibias vbpc p1 p1_b p2 p2_b vdd vss cmfb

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
* Ideal switches of 100 ohm stand in for the sampler, which is not built yet, as in ota_loop.
.model sampler_switch sw vt = 0.5 vh = 0 ron = 100 roff = 1e12
sbottom_cs_p  cs_p   vcm  u1   0  sampler_switch
sbottom_cs_n  cs_n   vcm  u1   0  sampler_switch
sbottom_cf_p  cf_p   vcm  u1   0  sampler_switch
sbottom_cf_n  cf_n   vcm  u1   0  sampler_switch
stop_p        sum_p  cmi  u1e  0  sampler_switch
stop_n        sum_n  cmi  u1e  0  sampler_switch

* flip-around and DAC transmission gates
xflipn_p  cf_p  p2     outp   vss  sky130_fd_pr__nfet_01v8_lvt W={flip_n_w} L={flip_n_l} nf=1 m={flip_n_m} mult={flip_n_m}
xflipp_p  cf_p  p2_b   outp   vdd  sky130_fd_pr__pfet_01v8_lvt W={flip_p_w} L={flip_p_l} nf=1 m={flip_p_m} mult={flip_p_m}
xflipn_n  cf_n  p2     outn   vss  sky130_fd_pr__nfet_01v8_lvt W={flip_n_w} L={flip_n_l} nf=1 m={flip_n_m} mult={flip_n_m}
xflipp_n  cf_n  p2_b   outn   vdd  sky130_fd_pr__pfet_01v8_lvt W={flip_p_w} L={flip_p_l} nf=1 m={flip_p_m} mult={flip_p_m}
xdacn_p   cs_p  p2d    dac_p  vss  sky130_fd_pr__nfet_01v8_lvt W={flip_n_w} L={flip_n_l} nf=1 m={flip_n_m} mult={flip_n_m}
xdacp_p   cs_p  p2d_b  dac_p  vdd  sky130_fd_pr__pfet_01v8_lvt W={flip_p_w} L={flip_p_l} nf=1 m={flip_p_m} mult={flip_p_m}
xdacn_n   cs_n  p2d    dac_n  vss  sky130_fd_pr__nfet_01v8_lvt W={flip_n_w} L={flip_n_l} nf=1 m={flip_n_m} mult={flip_n_m}
xdacp_n   cs_n  p2d_b  dac_n  vdd  sky130_fd_pr__pfet_01v8_lvt W={flip_p_w} L={flip_p_l} nf=1 m={flip_p_m} mult={flip_p_m}

.options klu

.control
set num_threads = 1
let failures = 0

tran 100p $&stop_time uic
let residue = v(outp) - v(outn)
let common  = (v(outp) + v(outn))/2 - 0.75

* the last read against the read two periods before, and the common mode at the last read
meas tran last find residue at = $&last_read
meas tran before find residue at = $&before_read
meas tran last_cm find common at = $&last_read
let drift = abs(last - before)*1000
let cm    = last_cm*1000
echo "startup_residue_v = $&last"
echo "startup_drift_mv = $&drift"
echo "startup_cm_mv = $&cm"
if abs(abs(last) - 0.8) > 0.02
  echo "residue check failed: the last residue $&last V is more than 20 mV from a full-scale 0.8 V"
  let failures = failures + 1
end

* mean supply over the last two periods
let from_time = stop_time - window
meas tran charge integ vdd#branch from = $&from_time to = $&stop_time
let supply = -charge/window*1000
echo "startup_supply_ma = $&supply"

* CPU time of this run
shell python3 $ROOT/benches/run_cpu.py

if failures > 0
  echo "ota_startup: $&failures check(s) failed"
  quit 1
end
.endc
.end
