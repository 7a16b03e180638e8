include = "signoff/lunmix.limits.toml"

[[spec]]
name = "imain_hl"
figure = "blocker.imain_hl_ma"
min = 0.95
max = 1.05
unit = "mA"
about = "Project target: each main device's current, high-linearity mode, 1.0 mA within 5 % (transistors)"

[[spec]]
name = "if_pole_loaded"
figure = "ifpole.pole_loaded_mhz"
min = 60
unit = "MHz"
about = "Project target: IF pole with the 2 pF and 10 kohm load on it, both modes (transistors)"

[[spec]]
name = "kappa_hl"
figure = "stability.kappa_hl"
min = 0.98
about = "Project target: v(gb)/v(g) at 2.43 GHz, high-linearity mode (transistors). The bias gate must follow the main gate at RF."

[[spec]]
name = "blocker_shift_lp"
figure = "blocker.ishift_lp_pct"
min = 0
max = 5
unit = "%"
