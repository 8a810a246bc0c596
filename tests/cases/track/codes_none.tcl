# Test code table that sets another variable
set code {tt {5 3}}
