# Test code table with a Length past 7
set codes {
    tt {8 3}
}
