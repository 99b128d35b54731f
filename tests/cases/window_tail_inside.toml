kit = "sky130A"

# Each side swings by half of 200 mVpp differential
[signal]
vcm = 0.30
swing = 0.05

[operating_range]
supply = [1.62, 1.98]
temperature = [-40, 125]

# PMOS input pair of both CCIIs, density in uA/um
[input_pair]
density = 0.1
l = 0.5
# sf_cold leaves 1.5 mV above vcm with this tail
tail_vsd = 0.162

# Uncascoded NMOS sink of the output stages
[output_sink]
gm_id = 11.0
l = 1.0

# Ladder unit until the sizer sets it from R_u at the worst corner
[cdn]
unit_w = 19.0
unit_l = 1.0
unit_fingers = 2
