# ==============================================================================
# falling.toml
# Signoff configuration whose edge drops back on the way up
# ==============================================================================

[models]
waveform = [[0.0, 0.0], [1.0, 0.6], [2.0, 0.5], [3.0, 1.0]]
