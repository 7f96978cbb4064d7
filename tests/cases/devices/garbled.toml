# a device table cut off in the middle of a table header
[reference]
w = 10.0

[tt.nm
