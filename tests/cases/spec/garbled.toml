# ------------------------------------------------------------------------------
# garbled.toml          not TOML
# ------------------------------------------------------------------------------
[inductor
outer_um = = 300
