# One path of small.v, through einvp_1's data arc with TE held high

[[path]]
name = "small"
start = "start"
end = "small_y"
instances = ["small1", "small2", "small3", "small4"]
slew_ns = 0.0531329
levels = { hold = 0, enable = 1 }
