kit = "sky130A"

[cdn]
unit_w = 19.0
unit_l = 1.0
unit_fingers = 2
unit_spacing = 1.0
