# ============================================================================
# sizing.toml  Sizes of the welt apply test cells
# ============================================================================

[fixed]
compensation = "buffer"
finger_w     = 2.2e-6
length       = 0.5e-6

[sizes]
fingers      = 1400
pair_w       = 43.935e-6
pair_l       = 0.3e-6
resistor_l   = 12.3441e-6
units        = 4
cap_side     = 45e-6
