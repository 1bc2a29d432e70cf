# ==============================================================================
# no_line.toml
# Signoff configuration whose waveform line sits in the table after [models]
# ==============================================================================

[models]
corner   = "tt"

[[corner]]
name     = "tt"
waveform = [[0.0, 0.0], [1.0, 1.0]]
