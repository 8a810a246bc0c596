[[spec]]
name   = "span"
min    = 2.0

[[spec]]
name   = "span"
min    = 2.1
