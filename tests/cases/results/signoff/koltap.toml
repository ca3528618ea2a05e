include = "signoff/koltap.limits.toml"

[[bench]]
name = "vref"
deck = "benches/vref.sp"

[[spec]]
name = "vref_ratio"
figure = "vref.vref_ratio"
min = 0.6965
max = 0.7035

[[spec]]
name = "serialiser_jitter"
figure = "serialiser.serialiser_jitter_ps"
max = 10
unit = "ps"
corners = ["tt"]
reason = "held at tt"

[[spec]]
name = "slicer_offset"
figure = "slicer.offset_mv"
max = 20
unit = "mV"
samples = 3
statistic = "3sigma"
