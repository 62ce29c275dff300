include = "tests/cases/doc/limits.toml"

[[spec]]
name = "deskew_clock_duty"
figure = "deskew.clock_duty_pct"
min = 47
max = 53
unit = "%"
at = {wire = [1, 2]}
about = "duty cycle at the deskew line's output"

[[spec]]
name = "clock_hysteresis"
figure = "clock_receiver.hysteresis_mv"
min = 7
unit = "mV"
at = {wire = [1, 2]}
about = "clock receiver window"
