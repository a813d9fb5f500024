# ------------------------------------------------------------------------------
# ism_5g8.toml    5.8 GHz ISM band on a 180 um spiral
# ------------------------------------------------------------------------------
# Each value is in the unit that its key names. A string such as "16 um" is
# also read, but only in that same unit.
name = "ism_5g8"

# band to cover at every corner
[band]
low_ghz   = 5.725
high_ghz  = 5.875

# supply and its spread as a fraction
[supply]
volts     = 1.2
tolerance = 0.05

# core current limit at typical
[current]
budget_ma = 4.0

# spiral on TopMetal2
[inductor]
outer_um  = 180
turns     = 2
width_um  = 10
space_um  = 3

# sg13_lv_pmos varactor unit
[varactor]
width_um  = 5
length_um = 0.5

# cap_cmim bank unit
[bank]
width_um  = 4
length_um = 4

# sg13_lv_nmos pair finger
[pair]
finger_um = 2
length_um = 0.13

# buffer input on each output
[load]
ff        = 50
