# ------------------------------------------------------------------
# fixture.toml  rows of the results-table test report
# ------------------------------------------------------------------

include = "signoff/fixture.limits.toml"

[library]
cells  = ["amp"]
layout = "build/layout/{cell}.gds"

[[bench]]
name = "jitter"
deck = "benches/jitter.sp"

[[bench]]
name = "bias"
deck = "benches/bias.sp"

[[bench]]
name       = "seq"
command    = "make -s seq-bench"
no_corners = "logic bench"
