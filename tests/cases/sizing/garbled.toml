# a sizing file cut off in the middle of a table
[[cell]]
name = "cccii_loop
