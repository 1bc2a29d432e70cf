# ==============================================================================
# nan_time.toml
# Signoff configuration with a point at no time
# ==============================================================================

[models]
waveform = [[0.0, 0.0], [nan, 0.5], [2.0, 1.0]]
