# Test code table: tt and ss only
set codes {
    tt {5 3}
    ss {6 1}
}
