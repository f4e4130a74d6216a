# ============================================================================
# instances.toml  Mapping of the welt apply test cells
# ============================================================================

[amp.M1]
w  = "mo_fingers * pass_finger_w"
l  = "pass_l"
ng = "mo_fingers"

[amp.M2]
w  = "pair_w"
l  = "pair_l"
ng = 2

[amp.R1]
w  = 0.5e-6
l  = "bias_r_length"
b  = "max(0, round(tail_units / 2) - 1)"
m  = 1

[amp.C1]
w  = "cc_side"
l  = "cc_side"

[top.xamp]
count = "tail_units"
