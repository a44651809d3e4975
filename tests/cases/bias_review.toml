# Review cases of the cascode mirror bias, run one bench at a time with signoff sim
include = "signoff/shivra.toml"

[[bench]]
name = "bias_startup"
deck = "tests/cases/bias_startup.sp"

[[bench]]
name = "bias_op"
deck = "tests/cases/bias_op.sp"

[[bench]]
name = "bias_loop"
deck = "tests/cases/bias_loop.sp"

[[bench]]
name = "bias_powerup"
deck = "tests/cases/bias_powerup.sp"

# M1's current band of lna_current, held over fixed-seed mismatch samples at the two corners that sit
# nearest its edges
[[spec]]
name = "lna_current_mismatch"
figure = "rx_current.m1_ma"
min = 8.1
max = 9.9
unit = "mA"
samples = 30
corners = ["ss_cold", "ff_cold"]
reason = "the corners where M1's nominal current sits nearest the band's edges"
about = "M1's drain current in RX under mismatch, against the band of the project row lna_current"
