[[spec]]
name = "speed"
figure = "ring.frequency_ghz"
max = 10
unit = "GHz"
about = "made-up row with an upper limit"

[[spec]]
name = "offset"
figure = "blocks.offset_ps"
min = -2
max = 2
unit = "ps"
corners = ["tt"]
about = "made-up row with two limits at one corner"

[[spec]]
name = "speed_goal"
figure = "ring.frequency_ghz"
max = 6
unit = "GHz"
stretch = true
about = "made-up goal"
