include = "signoff/aaric.limits.toml"

[library]
cells = ["pfd", "chargepump", "bbpd", "bias"]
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
name = "offset"
command = "python3 benches/offset.py"
cell = ["pfd", "chargepump", "bbpd", "bias"]

[[bench]]
name = "pfd_pump"
deck = "benches/pfd_pump.sp"

[[bench]]
name = "vmid"
deck = "benches/vmid.sp"

# DETECTOR AND BIAS rows as in signoff/aaric.toml
[[spec]]
name = "offset"
figure = "offset.offset_ps"
min = -50
max = 50
unit = "ps"
about = "detector zero offset, skew of zero net pump charge less the skew at which the flop decision flips, trims 0 and 15"

[[spec]]
name = "vmid_step"
figure = "vmid.vmid_step_mv"
max = 5
unit = "mV"
about = "worst VMID excursion for a lone 1 ns UP or DN pulse and for 50 MHz UP/DN pairs 300 ps apart, trims 0 and 15"

[[spec]]
name = "vmid_enable"
figure = "vmid.vmid_enable_mv"
max = 10
unit = "mV"
about = "VMID excursion when the pump is enabled with VMID settled, trims 0 and 15"

[[spec]]
name = "vmid_settle"
figure = "vmid.vmid_settle_ns"
max = 10
unit = "ns"
about = "time from the last pump edge until VMID stays within 1 mV of its rest value, same events as vmid_step"

[[spec]]
name = "vmid_enable_settle"
figure = "vmid.vmid_enable_settle_ns"
max = 100
unit = "ns"
about = "time from pump enable until VMID stays within 1 mV of its rest value"
