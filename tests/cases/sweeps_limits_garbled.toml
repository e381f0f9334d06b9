# Limits cut off mid-line, for the sweep tests
[[spec]]
name = "limit_margin"
figure = "limit.margin_pct
