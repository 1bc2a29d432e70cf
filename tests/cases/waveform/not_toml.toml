# ==============================================================================
# not_toml.toml
# Signoff configuration with an unclosed array
# ==============================================================================

[models]
waveform = [[0.0, 0.0], [1.0, 1.0]
