[[spec]]
name   = "span"
figure = "span.span"
max    = 2.0
