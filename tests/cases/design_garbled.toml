# TOML syntax error, the line below has no closing quote
cell = "comparator
