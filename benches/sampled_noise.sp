sampled_noise: charge noise frozen on the summing nodes at the sampling instant
* ------------------------------------------------------------------------------------------------
* sampled_noise.sp  kT/C noise of the tracking network, referred to the input
* ------------------------------------------------------------------------------------------------
* The network is held as just before the sampling instant. The OTA sits on the summing nodes in
* reset, so the charge that the instant freezes on a side is
* (Cs + Cf)(v_top - v_bottom) + Cp v_top + q_ota, where q_ota is the integrated current into the
* OTA input. A noiseless source forms that charge over Cs + Cf, the input-referred error, and
* .noise integrates it. Cs + Cf is the kit's cap_mim_m3_1 formula at the corner's parameters.

.include ../netlists/network.spice

.param supply        = {vdd}
.param output_cm     = 0.75
.param ibias_ref     = 10u
.param network_c     = {(cs_units + cf_units)*sw_cap_mim_ca*(mim_side + sw_cap_mim_dw*1e6)*(mim_side + sw_cap_mim_dw*1e6)}

.csparam network     = {network_c}
.csparam parasitic   = {cp}

vdd   vdd   0  {supply}
vss   vss   0  0
iref  vdd   ibias  {ibias_ref}
vcmi  cmi   0  {input_cm}
vp1   p1    0  {supply}
vp1b  p1_b  0  0
vp1e  p1e   0  {supply}
vp1eb p1e_b 0  0
vretp return_p 0 0
vretn return_n 0 0

xbias ibias vbp vbpc vbnc vbab vdd vss bias
xota  ota_n ota_p outp outn cmc vbp vbpc ibias vbnc vbab p1 p1_b p1e p1e_b return_p return_n vdd vss ota

* input at VCM and the sampling switches, gates boosted to VIN + VDD
vin_p      in_p      0        dc {output_cm} ac 1
vin_n      in_n      0        {output_cm}
vboost_p   boost_p   in_p     {supply}
vboost_n   boost_n   in_n     {supply}
xsample_p  bottom_p  boost_p  in_p  vss  sky130_fd_pr__nfet_01v8_lvt W={sample_n_w} L={sample_n_l} nf=1 m={sample_n_m} mult={sample_n_m}
xsample_n  bottom_n  boost_n  in_n  vss  sky130_fd_pr__nfet_01v8_lvt W={sample_n_w} L={sample_n_l} nf=1 m={sample_n_m} mult={sample_n_m}

* capacitors and the top-plate switches to input_cm
xcs_p      top_p     bottom_p  sky130_fd_pr__cap_mim_m3_1 W={mim_side} L={mim_side} m={cs_units} mult={cs_units}
xcs_n      top_n     bottom_n  sky130_fd_pr__cap_mim_m3_1 W={mim_side} L={mim_side} m={cs_units} mult={cs_units}
xcf_p      top_p     bottom_p  sky130_fd_pr__cap_mim_m3_1 W={mim_side} L={mim_side} m={cf_units} mult={cf_units}
xcf_n      top_n     bottom_n  sky130_fd_pr__cap_mim_m3_1 W={mim_side} L={mim_side} m={cf_units} mult={cf_units}
cp_p       top_p     0         {cp}
cp_n       top_n     0         {cp}
xtop_p     top_p     vdd       cmi   vss  sky130_fd_pr__nfet_01v8_lvt W={top_n_w} L={top_n_l} nf=1 m={top_n_m} mult={top_n_m}
xtop_n     top_n     vdd       cmi   vss  sky130_fd_pr__nfet_01v8_lvt W={top_n_w} L={top_n_l} nf=1 m={top_n_m} mult={top_n_m}

* OTA input charge, integrated on 1 F above 0.16 Hz
* Keep the integrator's DC path at 1 ohm: a large one turns the currents of gmin stepping into
* kilovolts, and .op of the extracted OTA then fails.
vota_p     top_p     ota_p     0
vota_n     top_n     ota_n     0
fota_p     0         charge_p  vota_p  1
fota_n     0         charge_n  vota_n  1
cota_p     charge_p  0         1
cota_n     charge_n  0         1
rota_p     charge_p  0         1  noisy=0
rota_n     charge_n  0         1  noisy=0

* frozen charge over Cs + Cf
efrozen_p  frozen_p  0  value = {v(top_p) - v(bottom_p) + (cp*v(top_p) + v(charge_p))/network_c}
efrozen_n  frozen_n  0  value = {v(top_n) - v(bottom_n) + (cp*v(top_n) + v(charge_n))/network_c}

* simulation temperature
btemp      temp      0  v = temper

* common-mode loop, as in ota_ac
ecm        cmc       0  value = {max(0, min(supply, 0.9 - 20*((v(outp) + v(outn))/2 - output_cm)))}

* solver
* ngspice's noise analysis does not support KLU, so the control block switches to Sparse for it.
.options klu

.control
set num_threads = 1
let failures = 0

* intended operating point in p1: summing nodes 0.5 V and outputs 0.75 V, within 50 mV
op
let input_cm_op  = (v(top_p) + v(top_n))/2
let output_cm_op = (v(outp) + v(outn))/2
echo "op: summing nodes $&v(top_p) V and $&v(top_n) V, outputs $&v(outp) V and $&v(outn) V"
if abs(input_cm_op - 0.5) > 0.05
  echo "op check failed: summing-node common mode $&input_cm_op V is more than 50 mV from 0.5 V"
  let failures = failures + 1
end
if abs(output_cm_op - 0.75) > 0.05
  echo "op check failed: output common mode $&output_cm_op V is more than 50 mV from 0.75 V"
  let failures = failures + 1
end
set kelvin = $&v(temp)
option sparse

* integrated from 1 Hz to 10 THz, where the total has converged
noise v(frozen_p, frozen_n) vin_p dec 10 1 10t
let sampled = onoise_total*1e6
let network_pf = network*1e12
let hand = sqrt(2*boltz*($kelvin + 273.15)*(network + parasitic)/network^2)*1e6
echo "network_pf = $&network_pf"
echo "sampled_uvrms = $&sampled"
echo "sampled_hand_uvrms = $&hand"

* CPU time of this run
shell python3 $ROOT/benches/run_cpu.py

if failures > 0
  echo "sampled_noise: $&failures operating-point check(s) failed"
  quit 1
end
.endc
.end
