# ==============================================================================
# no_waveform.toml
# Signoff configuration whose [models] table has no waveform
# ==============================================================================

[library]
cells = ["sds_data_delay"]

[models]
