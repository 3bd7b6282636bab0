BLOCKS += agc_couple
CONFIG_agc_couple := signoff/agc_stage.toml
