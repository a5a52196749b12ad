# Test case: a vbn decoupling capacitor at its greatest size.
# ------------------------------------------------------------------------------------------------
# stage.toml  the designer's choices for sizing the first stage
# ------------------------------------------------------------------------------------------------
# The specification's limits come from signoff/mdac.limits.toml. Everything here is a choice:
# the clock's gaps, the budgets and their splits, the corners where each budget binds, and the
# gm/ID and L of each device role.

[clock]
period_ns        = 50.0
p1e_to_p1_ns     = 0.2       # p1 falls after p1e, the sampling instant
p1_to_p2_ns      = 0.3
dac_delay_ns     = 0.5       # DAC switches close this long after the sampling instant, plus the decision
decision_ns      = 0.5

[signal]
vdd_v            = 1.5
output_cm_v      = 0.75
input_cm_v       = 0.5       # the PMOS pair's common mode at the summing nodes
swing_v          = 0.4       # residue a side at full scale
step_v           = 0.8       # differential step that ota_loop applies

[budget]
sampled_uvrms    = 60.0      # sampled part at the noise corner
ota_uvrms        = 95.0      # OTA part at the noise corner
static_mv        = 0.4       # of the settling row's 1.6 mV
ratio_mv         = 0.3
dynamic_mv       = 0.9
gain_margin_db   = 3.0       # over the static error's gain at +-0.4 V
pole_ratio       = 2.0       # second pole over the loop crossover
slew_margin      = 1.3       # second stage's slew over the first stage's
current_ma       = 0.85      # OTA and bias

[corners]
noise            = "ff_85"
settling         = "ff_85_rchigh"   # slowest slew with the MiM high: ff devices at 85 C, passives high
headroom         = ["ss_m40", "ff_85"]
nominal          = "tt_27"

[network]
start_cs_pf      = 1.5       # first guess of Cs = Cf, before the OTA's input capacitance is known
mim_side_um      = 12.1
cp_share         = 0.05      # wiring and switches at each summing node, of Cs + Cf
cload_pf         = 1.6
csense_pf        = 0.2       # the CMFB's sense and refresh capacitors on each output in p2
flip_n           = { w_um = 8.0 , l_um = 0.15, fingers = 2 }
flip_p           = { w_um = 22.0, l_um = 0.35, fingers = 4 }
sample_n         = { w_um = 10.0, l_um = 0.15, fingers = 4 }
top_n            = { w_um = 5.0 , l_um = 0.15, fingers = 2 }

# gm/ID in S/A and L in um of each role; finger width is the widest finger the role may use.
[roles]
pair             = { gm_id = 16.0, l_um = 0.35, finger_um = 14.0 }
sink             = { gm_id = 9.0 , l_um = 1.0 , finger_um = 8.0  }
cascode_n        = { gm_id = 14.0, l_um = 0.5 , finger_um = 5.0  }
cascode_p        = { gm_id = 10.0, l_um = 1.0 , finger_um = 12.0 }
source_p         = { gm_id = 9.0 , l_um = 0.5 , finger_um = 8.0  }
driver           = { gm_id = 15.0, l_um = 0.5 , finger_um = 10.0 }
mirror_p         = { gm_id = 10.0, l_um = 1.0 , finger_um = 12.0 }

# Devices that no role's gm/ID sets: the p1 reset transmission gates of the OTA.
[resets]
reset_n          = { w_um = 5.0, l_um = 0.15, fingers = 8 }
reset_p          = { w_um = 5.0, l_um = 0.35, fingers = 8 }

[currents]
fold_share       = 1.0       # folding-branch current over the pair's
reference_ua     = 10.0
bias_branch_ua   = 10.0      # each cascode-bias branch

[margins]
headroom_mv      = 50.0      # VDS - VDSAT of every device
fold_node_mv     = 100.0     # VDS - VDSAT planned for the sinks and top sources at the nominal corner

# The class-AB second stage: each load's gate is coupled to its side's first-stage output and
# refreshed to the bias's vbab in p1. With it the first stage may fold less than the pair's current.
[class_ab]
fold_share       = 0.5
coupling_share   = 0.75      # coupling capacitance over itself and the load's gate
null_ratio       = 3.0       # nulling resistance times the second stage's gm
null_l_um        = 0.15      # nulling devices and their twin
null_density_ua_um = 2.0     # the twin's bias current over its width
null_source      = { gm_id = 20.0, l_um = 1.0 , finger_um = 8.0  }
load             = { gm_id = 10.0, l_um = 0.7 , finger_um = 8.0  }
refresh_n        = { w_um = 2.0, l_um = 0.15, fingers = 4 }
refresh_p        = { w_um = 4.0, l_um = 0.35, fingers = 4 }

# The switched-capacitor CMFB (design review M10, B18): MiM sense capacitors from the outputs, MiM
# refresh capacitors with both plates at vcm in p1, a MiM divider from the sense node to vss that
# sets the common-mode loop's gain, and an nfet pair on sink-like fingers that drains into a
# cascoded pfet diode at cmc. The tool sizes the diode and its cascode from the top sources.
[cmfb]
sense_side_um    = 7.0
refresh_side_um  = 7.0
divider_side_um  = 36.0
switch_n         = { w_um = 1.0, l_um = 0.15, fingers = 1 }
switch_p         = { w_um = 1.0, l_um = 0.35, fingers = 1 }
pair             = { w_um = 8.0, l_um = 0.5, fingers = 6 }
tail_share       = 1.5       # the tail in widths of a sink finger

# A MiM from vbn to vss beside the sinks (design review P1), so that a fold node's swing in a
# full-scale step barely moves the sinks' gate, which the CMFB's tail and the nulling bias share.
[decoupling]
vbn_decap_pf     = 4.0
