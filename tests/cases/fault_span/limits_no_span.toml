[[spec]]
name   = "startup"
figure = "startup.periods"
min    = 2.0
