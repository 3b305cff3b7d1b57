[[stage]]
name = "plain"
about = "a stage whose table never closes
[stage.add
M31 = {w = 4.0, l = 2.0
