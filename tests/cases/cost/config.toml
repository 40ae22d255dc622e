include = "tests/cases/cost/limits.toml"

[[spec]]
name = "model_agreement"
figure = "model.error_mv"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
