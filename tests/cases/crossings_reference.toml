include = "signoff/regulator.limits.toml"

[library]
cells = ["tnr_divider"]

[[spec]]
name = "standby_phase_margin"
about = "Standby loop phase margin at 0.1 uA and 50 uA"
figure = "loop_standby.pm_deg"
unit = "deg"
min = 45
at = {iload = ["0.1u", "50u"]}

[[spec]]
name = "divider_step_error"
about = "Largest trim step of the divider away from 3.75 mV, over all 32 codes"
figure = "divider.step_error_mv"
unit = "mV"
max = 0.5
corners = ["tt", "ss_cold"]
