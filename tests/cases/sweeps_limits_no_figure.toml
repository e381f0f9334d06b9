# A row with no figure, for the sweep tests
[[spec]]
name = "limit_margin"
min = 10
