kit = "sky130A"

# finger width of 0.4 um, just under the kit's 0.42 um
[cdn]
unit_w = 0.8
unit_l = 1.0
unit_fingers = 2
