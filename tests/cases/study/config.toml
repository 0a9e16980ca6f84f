include = "tests/cases/study/limits.toml"

[[spec]]
name = "counts"
figure = "blocks.count_error"
min = 1
unit = "counts"
