# ==============================================================================
# split_line.toml
# Signoff configuration whose waveform runs over three lines
# ==============================================================================

[models]
waveform = [[0.0, 0.0],
            [0.5, 0.5],
            [1.0, 1.0]]
