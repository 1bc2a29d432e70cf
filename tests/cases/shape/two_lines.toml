# ==============================================================================
# two_lines.toml
# Signoff configuration with two waveform lines in [models]
# ==============================================================================

[models]
waveform = [[0.0, 0.0], [1.0, 1.0]]
corner   = "tt"
waveform = [[0.0, 0.0], [2.0, 1.0]]
