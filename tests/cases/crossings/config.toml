# two corners and two benches for the crossings record's tests
kind = "models"
kit = "ihp-sg13g2"

[spice]
init = ["set num_threads=1"]
options = "reltol=1e-4 method=gear"

[library]
cells = ["osc"]
schematic = "spice/{cell}.spice"

[[bench]]
name = "osc"
deck = "benches/osc.sp"

[[bench]]
name = "function"
deck = "benches/function.sp"
post = "python3 -m meas.function"

[[bench]]
name = "unused"
deck = "benches/unused.sp"

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.08
temp = 70
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {corner_index = 1}

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.32
temp = 0
params = {corner_index = 2}

[[spec]]
name = "function"
figure = "function.faults"
max = 0
corners = ["fast_cold"]
about = "whole circuit"

[[spec]]
name = "osc_start"
figure = "osc.start_ms"
max = 3.5
unit = "ms"
at = {tramp = ["10u", "1m"]}
corners = ["fast_cold", "slow_hot"]
about = "first clock edge"

[[spec]]
name = "osc_freq"
figure = "osc.freq_khz"
min = 2.5
max = 32
unit = "kHz"
at = {tramp = ["10u"]}
about = "oscillator frequency"

[[spec]]
name = "osc_power"
figure = "osc.power_nw"
unit = "nW"
stretch = true
about = "oscillator power"
