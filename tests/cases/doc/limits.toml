kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {wire = 1}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 105
params = {wire = 1}

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = 0
params = {wire = 1}

[[spec]]
name = "eye_long"
figure = "lane.eye_height_mv"
min = 40
unit = "mV"
at = {wire = [1, 2]}
about = "eye height, long mode"

[[spec]]
name = "energy_long"
figure = "lane.energy_pj"
max = 2.0
unit = "pJ"
corners = ["tt"]
reason = "energy per bit is set at the typical corner"
at = {wire = [1, 2]}
about = "energy per data bit, long mode"

[[spec]]
name = "model_agreement"
figure = "lane.model_eye_error_pct"
max = 20
unit = "%"
at = {wire = [1, 2]}
about = "model eye against the lane"

[[spec]]
name = "rail_ripple_lane"
figure = "lane.rail_ripple_mv"
stretch = true
unit = "mV"
at = {wire = [1, 2]}
about = "rail ripple (reported)"

[[spec]]
name = "eye_short"
figure = "channel.eye_height_mv"
min = 80
unit = "mV"
about = "eye height, short mode"

[[spec]]
name = "timing_margin"
figure = "model.timing_margin_ui"
min = 0.3
unit = "UI"
stretch = true
at = {wire = [1, 2]}
about = "eye width at 1e-12 (model estimate)"

[[spec]]
name = "flow_route"
figure = "flow.route_violations"
max = 0
unit = "violations"
corners = ["tt"]
reason = "the flow times its own libraries"
about = "violations after routing"
