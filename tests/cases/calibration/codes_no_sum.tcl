# Test code table without a netlist checksum
# sha256 336d5e4bedeb2c9c2fc4ae7f9af91d63bed750e30ccf504f53fda491c4920017 path table
set codes {
    tt {6 5}
    ss {6 6}
    ff {7 3}
    sf {5 7}
    fs {6 6}
}
