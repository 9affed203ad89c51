# rows for tests/test_results.py's rotation table: each ROT-low row and its ROT-high twin
[[spec]]
name = "ramp_rms"
max = 0.25
unit = "mV"
[[spec]]
name = "ramp_rms_rot"
max = 0.25
unit = "mV"
[[spec]]
name = "ramp_peak"
max = 1.2
unit = "mV"
[[spec]]
name = "ramp_peak_rot"
max = 1.2
unit = "mV"
[[spec]]
name = "function"
max = 1
unit = "%FS"
[[spec]]
name = "function_rot"
max = 1
unit = "%FS"
[[spec]]
name = "model_agreement"
max = 0.3
unit = "%FS"
[[spec]]
name = "model_agreement_rot"
max = 0.3
unit = "%FS"
[[spec]]
name = "code_matches_dac"
max = 0
unit = "count"
[[spec]]
name = "code_matches_dac_rot"
max = 0
unit = "count"
[[spec]]
name = "dac_gate_slack"
min = 0.3
unit = "ns"
