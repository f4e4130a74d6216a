# ============================================================================
# sizing.toml  Description of the welt apply test cells
# ============================================================================

# A whole description, because apply reads it as every command does. The
# test cells use mo_fingers, pass_finger_w, pass_l, pair_w, pair_l,
# bias_r_length, tail_units and cc_side.

[grid]
loads         = [0.0, 50e-6, 100e-6, 200e-6, 500e-6, 1e-3, 2e-3, 3e-3, 5e-3, 10e-3]
cloads        = [0.0, 10e-12, 33e-12, 100e-12]
corners       = ["tt_nom", "ss_cold_min", "ss_hot_min", "ff_hot_max", "ff_cold_max"]
quiescent_vdd = [1.5, 3.6]
step_from     = [100e-6]
step_to       = [10e-3]
step_ramp     = [100e-9]
step_cloads   = [0.0, 100e-12]

[fixed]
compensation       = "buffer"
load_step          = "dip_tail"
vout               = 1.2
pass_finger_w      = 2.2e-6
pass_l             = 0.5e-6
buffer_source_v    = 0.24
replica_drop       = 0.066
reference_branches = 3
startup_rest       = 0.2e-6
saturation_margin  = 0.05
gate_limit         = 3.3
gate_current_limit = 1e-9
gate_shift_limit   = 1e-3
path_rest_limit    = 2e-6

[sizes]
mo_fingers            = 1400
ms_fingers            = 8
load_fingers          = 9
pair_w                = 43.935e-6
pair_l                = 0.45e-6
buffer_w              = 100e-6
buffer_l              = 1e-6
unit_w                = 20e-6
unit_l                = 1e-6
sense_units           = 8
tail_units            = 4
buffer_units          = 4
mirror_w              = 40e-6
mirror_l              = 0.5e-6
bias_w                = 20e-6
bias_l                = 1e-6
bias_r_length         = 12.3441e-6
bias_ratio            = 8
tail_bias_ratio       = 1.0
buffer_bias_ratio     = 2.0
sink_w                = 35e-6
sink_l                = 5e-6
source_w              = 90e-6
source_l              = 5e-6
load_source_ratio     = 0
source_replica_ratio  = 0.25
bleed_ratio           = 0
divider_top_length    = 58.7e-6
divider_bottom_length = 261.3e-6
vref                  = 0.98
cc_side               = 45e-6
cx_side               = 0
gate_cap_side         = 0
law_ref_units         = 0
law_clip_ratio        = 0
law_offset_ratio      = 0
law_fade_units        = 0
law_copy              = 0
law_supply_share      = 0
law_tail_ratio        = 0
law_gate_ratio        = 0
law_gain              = 1
law_lag               = 1e-9
law_limit             = 500e-6
fast_cd_side          = 55e-6
fast_couple_side      = 40e-6
fast_gain_units       = 64
fast_out_units        = 4
cff_side              = 15e-6
dip_cap_side          = 30e-6
dip_bias_cap_side     = 25e-6
dip_sink_ratio        = 0.3
dip_detector_w        = 2e-6
dip_detector_l        = 1e-6
dip_load_ratio        = 0.27
dip_diode_w           = 0.5e-6
dip_diode_l           = 0.5e-6
dip_copy              = 12
dip_limit_ratio       = 16
dip_cascode_w         = 6e-6
dip_bleed_ratio       = 0.6
dip_keeper_ratio      = 0.03
dip_reset_w           = 2e-6
dip_mirror_w          = 1e-6
dip_mirror_l          = 1e-6
dip_gain              = 10
cb_side               = 12e-6
boost_in_w            = 2e-6
boost_in_l            = 1e-6
boost_gain_p          = 4
boost_out_w           = 2e-6
boost_out_l           = 1e-6
boost_gain_n          = 8
boost_idle_ratio      = 0.0003
clamp_stack           = 4
clamp_w               = 20e-6
clamp_l               = 0.5e-6
