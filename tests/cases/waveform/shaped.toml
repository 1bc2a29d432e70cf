# ==============================================================================
# shaped.toml
# Signoff configuration with a slow start and a long tail to its edge
# ==============================================================================

[models]
waveform = [[0, 0.0], [1, 0.2], [2, 0.8], [4, 1.0]]
