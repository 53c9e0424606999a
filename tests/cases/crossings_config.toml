kind = "models"
kit = "sky130"

[library]
cells = ["tnr_divider"]

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 2.2
temp = 0
res = "high"
cap = "high"
params = {vref = 1.2}

[[corner]]
name = "fast_high_passives"
process = "ff"
vdd = 4.0
temp = 70
res = "high"
cap = "high"
params = {vref = 1.2}

[[bench]]
name = "loop_standby"
deck = "benches/loop_standby.sp"

# standby loop

[[spec]]
name = "standby_phase_margin"
figure = "loop_standby.pm_deg"
unit = "deg"
min = 45
at = {iload = ["0.1u", "50u"]}

[[spec]]
name = "divider_step_error"
figure = "divider.step_error_mv"
unit = "mV"
max = 0.5
reason = "the divider sits on VOUT, which its bench holds at 1.8 V, so the corner's supply does not reach it"
