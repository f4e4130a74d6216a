# ============================================================================
# ss_cold_min_seed_151.toml  Accuracy sample whose operating point failed
# ============================================================================

# With the node set of VOUT at 1.2 V every stage of ngspice's operating point
# failed on this sample, the transient fallback included.

bench  = "accuracy.sp"
corner = "ss_cold_min"
seed   = 151
vdd    = 1.5
iload  = "10m"
afresh = false
