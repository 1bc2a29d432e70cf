# ==============================================================================
# models_string.toml
# Signoff configuration whose models key is a string, not a table
# ==============================================================================

models = "ramp"
