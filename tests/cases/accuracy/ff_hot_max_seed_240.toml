# ============================================================================
# ff_hot_max_seed_240.toml  Accuracy sample solved afresh after its walk
# ============================================================================

# Of 1,500 samples at the five corners, this and ss_hot_min seed 191 were the
# two whose DC path from 3.6 V ended away from regulation.

bench  = "accuracy.sp"
corner = "ff_hot_max"
seed   = 240
vdd    = 1.5
iload  = "10m"
afresh = true
