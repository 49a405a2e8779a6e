# ==============================================================================
# hakro_ring.toml  drawn ring configuration for the whole-sheet test
# ==============================================================================
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 25

[[cell]]
name      = "ring"
extracted = "build/layout/ring_merged.spice"

[[bench]]
name    = "ring"
command = "python3 benches/ring_bench.py cover"
cell    = ["ring"]

[[spec]]
name   = "ring_drawn_cover"
figure = "ring.cover_pct"
min    = 100
unit   = "%"
