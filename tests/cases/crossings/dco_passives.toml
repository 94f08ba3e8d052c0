include = "signoff/aaric.limits.toml"

[library]
cells = ["dco_inv", "dco_tristate", "dco_fine", "dco_prop"]
schematic = "build/xschem/{cell}.spice"

# Transistors against passives, the other way from the locked corners
[[corner]]
name = "ss_125C_1v71_rc_low"
process = "ss"
vdd = 1.71
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "ff_n40C_1v89_rc_high"
process = "ff"
vdd = 1.89
temp = -40
res = "high"
cap = "high"

[[bench]]
name = "dco"
command = "python3 benches/dco.py"
cell = ["dco_inv", "dco_tristate", "dco_fine", "dco_prop"]
