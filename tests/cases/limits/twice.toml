[[spec]]
name = "first"
max = 1
max = 2
