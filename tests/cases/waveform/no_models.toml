# ==============================================================================
# no_models.toml
# Signoff configuration without a [models] table
# ==============================================================================

[library]
cells = ["sds_data_delay"]
