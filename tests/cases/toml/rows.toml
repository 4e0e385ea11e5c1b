# ==============================================================================
#  rows.toml   Arrays of tables, sub-tables and long arrays
# ==============================================================================

title = "rows"   # after a value

# Two corners, the second with a sub-table
[[corner]]
name = "tt"
temp = 27

[[corner]]
name = "ss"
temp = -40

[corner.supply]
vdd = [
    1.62,   # low
    1.98,   # high
]

[[spec]]
name = "gbw"
at   = {temp = [-40, 27, 125], vdd = [1.62, 1.98]}
