# ==============================================================================
# signoff.toml
# Signoff configuration with a [models] waveform between other tables
# ==============================================================================

include = "signoff/splitdelay.limits.toml"

[library]
cells    = ["sds_data_delay", "sds_clock_delay"]
waveform = "left alone"

# ------------------------------------------------------------------------------
# Input edge
# ------------------------------------------------------------------------------

[models]
# Kept as it is
corner   = "tt"
waveform = [[0.0, 0.0], [1.0, 1.0]]
after    = [
    "still models",
]

[models.previous]
waveform = [[0.0, 0.0], [0.5, 0.2], [1.5, 1.0]]

[[corner]]
name     = "tt"
waveform = "left alone too"
