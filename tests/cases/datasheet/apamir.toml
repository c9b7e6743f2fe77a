include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "gain_mismatch"
about = "about gain mismatch"

[[spec]]
name = "function"
about = "about function"

[[spec]]
name = "aol"
about = "about aol"

[[spec]]
name = "phase_margin"
about = "about phase margin"

[[spec]]
name = "bandwidth"
about = "about bandwidth"
stretch = true

[[spec]]
name = "psrr_dc"
about = "about psrr dc"

[[spec]]
name = "psrr_1k"
about = "about psrr 1k"

[[spec]]
name = "swing_low"
about = "about swing low"

[[spec]]
name = "swing_high"
about = "about swing high"

[[spec]]
name = "inp_current"
about = "about inp current"
stretch = true

[[spec]]
name = "inn_current"
about = "about inn current"

[[spec]]
name = "enable_settling"
about = "about enable settling"

[[spec]]
name = "set_window"
about = "about set window"

[[spec]]
name = "enable_out_min"
about = "about enable out min"
stretch = true

[[spec]]
name = "enable_out_max"
about = "about enable out max"

[[spec]]
name = "offset_testmode"
about = "about offset testmode"

[[spec]]
name = "supply_current"
about = "about supply current"

[[spec]]
name = "shutdown_current"
about = "about shutdown current"
stretch = true

[[spec]]
name = "ref_current"
about = "about ref current"

[[spec]]
name = "cmrr"
about = "about cmrr"
stretch = true

[[spec]]
name = "model_gain"
about = "about model gain"

[[spec]]
name = "qfgsc_rout"
about = "about qfgsc rout"

[[spec]]
name = "qfgsc_compliance"
about = "about qfgsc compliance"

[[spec]]
name = "qfg_set"
about = "about qfg set"
