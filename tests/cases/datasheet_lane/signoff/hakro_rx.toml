# ==============================================================================
# hakro_rx.toml  lane configuration for the datasheet's whole-sheet test
# ==============================================================================
include = ["signoff/hakro_rx.limits.toml"]

[[cell]]
name      = "ring"
extracted = "build/layout/ring_merged.spice"

[[bench]]
name    = "lane"
cell    = ["ring", "rx_amp"]
command = "python3 benches/lane.py lane"

[[bench]]
name    = "model"
cell    = ["ring", "rx_amp"]
command = "python3 benches/lane.py model"

[[bench]]
name = "amp"
deck = "benches/amp.sp"
cell = ["rx_amp", "rx_buf", "rx_bias"]

[[bench]]
name = "blocks"
deck = "benches/blocks.sp"
cell = ["sampler", "deser", "clk_div"]

[[bench]]
name       = "channel"
command    = "python3 benches/channel_bench.py"
no_corners = "passive"

[[spec]]
name   = "pad_eye_height"
figure = "lane.pad_eye_height_mv"
min    = 50
unit   = "mV"

[[spec]]
name   = "model_wander"
figure = "model.wander_uipp"
max    = 0.08
unit   = "UIpp"

[[spec]]
name   = "model_wander_jitter"
figure = "model.wander_sj_uipp"
max    = 0.2
unit   = "UIpp"

[[spec]]
name   = "amp_current"
figure = "amp.amp_ma"
max    = 2.5
unit   = "mA"

[[spec]]
name   = "buf_current"
figure = "amp.buf_ma"
max    = 2
unit   = "mA"

[[spec]]
name   = "bias_current"
figure = "amp.bias_ma"
max    = 0.2
unit   = "mA"

[[spec]]
name   = "sampler_current"
figure = "blocks.sampler_ua"
max    = 75
unit   = "uA"

[[spec]]
name   = "deser_current"
figure = "blocks.deser_ma"
max    = 0.6
unit   = "mA"

[[spec]]
name   = "div_current"
figure = "blocks.div_ma"
max    = 0.3
unit   = "mA"

[[spec]]
name    = "channel_loss_625"
figure  = "channel.loss_db_625"
min     = 3.5
max     = 4.5
corners = ["tt"]
unit    = "dB"

[[spec]]
name    = "channel_fext_625"
figure  = "channel.fext_db_625"
min     = -27
max     = -25
corners = ["tt"]
unit    = "dB"
