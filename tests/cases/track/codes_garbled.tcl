# Test code table cut off inside its list
set codes {
    tt {5 3}
