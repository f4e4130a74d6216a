# ============================================================================
# instances.toml  Mapping of the welt apply test cells
# ============================================================================

[amp.M1]
w  = "fingers * finger_w"
l  = "length"
ng = "fingers"

[amp.M2]
w  = "pair_w"
l  = "pair_l"
ng = 2

[amp.R1]
w  = 0.5e-6
l  = "resistor_l"
b  = "max(0, round(units / 2) - 1)"
m  = 1

[amp.C1]
w  = "cap_side"
l  = "cap_side"

[top.xamp]
count = "units"
