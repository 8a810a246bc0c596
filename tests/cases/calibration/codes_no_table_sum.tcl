# Test code table without a path-table checksum
# sha256 1d52cdaf42bbca9c7b7255afda2624e30a8223b0275f29d48e17744e47eed2b0 netlist
set codes {
    tt {6 5}
    ss {6 6}
    ff {7 3}
    sf {5 7}
    fs {6 6}
}
