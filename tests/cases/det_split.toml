# scratch configuration for tests/cases/det_split.sh
include = "signoff/kaowake.toml"

[[bench]]
name = "det_split"
deck = "tests/cases/det_split.sp"
minutes = 10
