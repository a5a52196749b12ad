# Generator input case: an nfet finger exactly 0.42 um wide, the limit
# ------------------------------------------------------------------------------------------------
# ota.toml  OTA and bias device sizes, hand-sized at tt_27
# ------------------------------------------------------------------------------------------------
# Widths are per finger. The bias reference current is 10 uA.

[ota]
tail          = { w_um = 12.0, l_um = 1.0,  fingers = 16 }
pair          = { w_um = 14.0, l_um = 0.35, fingers = 20 }
sink          = { w_um = 8.0 , l_um = 1.0,  fingers = 4 }
cascode_n     = { w_um = 5.0 , l_um = 0.5,  fingers = 2 }
cascode_p     = { w_um = 12.0, l_um = 1.0,  fingers = 8 }
source_p      = { w_um = 8.0 , l_um = 1.0,  fingers = 4 }
driver        = { w_um = 10.0, l_um = 0.5,  fingers = 12 }
load          = { w_um = 10.0, l_um = 1.0,  fingers = 16 }
null          = { w_um = 4.0 , l_um = 0.15, fingers = 3 }
reset_n       = { w_um = 0.42, l_um = 0.15, fingers = 1 }
reset_p       = { w_um = 2.0 , l_um = 0.35, fingers = 1 }
miller_w_um   = 22.0
miller_l_um   = 22.0

[bias]
reference_n   = { w_um = 2.0 , l_um = 1.0,  fingers = 1 }
mirror_n      = { w_um = 2.0 , l_um = 1.0,  fingers = 1 }
diode_p       = { w_um = 8.0 , l_um = 1.0,  fingers = 1 }
mirror_p      = { w_um = 8.0 , l_um = 1.0,  fingers = 1 }
cascode_n     = { w_um = 1.0 , l_um = 2.0,  fingers = 1 }
cascode_p     = { w_um = 2.0 , l_um = 2.0,  fingers = 1 }

[network]
mim_side_um   = 12.1
cs_units      = 5
cf_units      = 5
cp_pf         = 0.1
cin_pf        = 0.5
cload_pf      = 1.6
csense_pf     = 0.1
flip_n        = { w_um = 10.0, l_um = 0.15, fingers = 2 }
flip_p        = { w_um = 10.0, l_um = 0.35, fingers = 4 }
sample_n      = { w_um = 10.0, l_um = 0.15, fingers = 4 }
top_n         = { w_um = 5.0 , l_um = 0.15, fingers = 2 }
decision_ns   = 0.5
input_cm_v    = 0.5
