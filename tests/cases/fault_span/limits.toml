[[spec]]
name   = "span"
figure = "span.span"
min    = 2.0

[[spec]]
name   = "startup"
figure = "startup.periods"
max    = 3.0
