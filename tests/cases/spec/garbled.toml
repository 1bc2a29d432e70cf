# ==============================================================================
# garbled.toml
# Sampler spec with a broken timing line
# ==============================================================================

[timing]
mode         = "burst"
dt_ps        = 20.0
dd_ps          160.0
dc_ps        = 180.0
