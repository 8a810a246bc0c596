# Test code table, made on tests/cases/tro_accurate/stub_tro.spice and table_stub.csv
# sha256 1d52cdaf42bbca9c7b7255afda2624e30a8223b0275f29d48e17744e47eed2b0 netlist
# sha256 336d5e4bedeb2c9c2fc4ae7f9af91d63bed750e30ccf504f53fda491c4920017 path table
set codes {
    tt {6 5}
    ss {6 6}
    ff {7 3}
    sf {5 7}
    fs {6 6}
}
