# ============================================================================
# ldo.toml  Scratch sign-off of a stand-in loop bench
# ============================================================================

kind = "analog"
kit  = "ihp-sg13g2"

# ----------------------------------------------------------------------------
# Corners of the locked specification
# ----------------------------------------------------------------------------

[[corner]]
name    = "tt_nom"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "ss_cold_min"
process = "ss"
vdd     = 1.5
temp    = -40
res     = "wcs"
cap     = "wcs"

[[corner]]
name    = "ss_hot_min"
process = "ss"
vdd     = 1.5
temp    = 125
res     = "wcs"
cap     = "wcs"

[[corner]]
name    = "ff_hot_max"
process = "ff"
vdd     = 3.6
temp    = 125
res     = "bcs"
cap     = "bcs"

[[corner]]
name    = "ff_cold_max"
process = "ff"
vdd     = 3.6
temp    = -40
res     = "bcs"
cap     = "bcs"

# ----------------------------------------------------------------------------
# Cell and bench
# ----------------------------------------------------------------------------

[[cell]]
name      = "ldo"
layout    = ""
schematic = "cells/ldo.spice"

[[bench]]
name = "loop"
deck = "benches/ldo/loop.sp"

# ----------------------------------------------------------------------------
# Row of the locked specification
# ----------------------------------------------------------------------------

[[spec]]
name   = "phase_margin"
figure = "loop.pm_deg"
min    = 45
unit   = "deg"
cell   = "ldo"
about  = "loop broken at SENSE, 50 uA to 10 mA, 0 to 100 pF"
at     = { iload = ["50u", "200u", "1m", "3m", "10m"], cload = ["0", "10p", "33p", "100p"] }
