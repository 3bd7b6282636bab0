BLOCKS += agc_stage
CONFIG_agc_stage := signoff/agc_stage.toml
