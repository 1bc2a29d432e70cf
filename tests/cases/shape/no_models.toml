# ==============================================================================
# no_models.toml
# Signoff configuration without a [models] table
# ==============================================================================

[library]
cells    = ["sds_data_delay"]
waveform = [[0.0, 0.0], [1.0, 1.0]]
