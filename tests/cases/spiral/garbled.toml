# ------------------------------------------------------------------------------
# garbled.toml    a spiral specification cut off mid-table
# ------------------------------------------------------------------------------
name = "leantank"

[inductor
outer_um  = 300
turns     = = 2
