# ============================================================================
# ss_hot_min_seed_191.toml  Accuracy sample whose walk from 3.6 V goes astray
# ============================================================================

# The DC path from 3.6 V starts on a solution with VOUT above VIN and ends at
# 1.97 V, so the bench drops it and solves the point afresh at 1.5 V.

bench  = "accuracy.sp"
corner = "ss_hot_min"
seed   = 191
vdd    = 1.5
iload  = "10m"
afresh = true
