# ==============================================================================
# demo.limits.toml  corners and specification rows of the small case
# ==============================================================================
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 25
params  = {vdd_tx = 1.80}

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.71
temp    = 125

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.89
temp    = -40

[[spec]]
name   = "prbs7_errors"
figure = "lane.errors"
max    = 0
unit   = "bits"
about  = "PRBS7 errors at every corner"

[[spec]]
name    = "eye_height"
figure  = "lane.eye_height_mv"
min     = 150
corners = ["ss"]
reason  = "held at the slow corner"
unit    = "mV"
about   = "eye height at the sampler inputs"

[[spec]]
name    = "sampler_offset"
figure  = "sampler.offset_mv"
max     = 35
samples = 3
unit    = "mV"
about   = "offset magnitude, each mismatch sample"

[[spec]]
name    = "flow_route_violations"
figure  = "flow.route_violations"
max     = 0
corners = ["tt"]
reason  = "routed once"

[[spec]]
name    = "prbs7_errors_1g5"
figure  = "lane.errors"
max     = 0
corners = ["tt"]
reason  = "stretch row at typical"
stretch = true
unit    = "bits"
about   = "PRBS7 at 1.5 Gb/s"
