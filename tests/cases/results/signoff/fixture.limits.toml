# fixture: limits of the results-table test report

kind = "models"
kit  = "ihp-sg13g2"

[[spec]]
name   = "jitter"
figure = "jitter.jitter_ps"
max    = 40
unit   = "ps"
about  = "Count jitter"

[[spec]]
name      = "bias"
figure    = "bias.ibias_ua"
min       = 14
max       = 16
unit      = "uA"
about     = "Detector bias at code 30"
samples   = 20
statistic = "3sigma"

[[spec]]
name   = "sequencer_bench"
figure = "seq.failures"
max    = 0
unit   = "failures"
about  = "Sequencer bench failures"

[[spec]]
name   = "startup"
figure = "startup.settle_ns"
max    = 400
unit   = "ns"
about  = "Load loop settling"

[[spec]]
name    = "jitter_25ps"
figure  = "jitter.jitter_ps"
max     = 25
unit    = "ps"
about   = "Count jitter, stretch"
stretch = true
