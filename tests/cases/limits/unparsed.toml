[[spec]]
name = "first"
max: 1
