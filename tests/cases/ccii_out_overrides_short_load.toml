kit = "sky130A"

# Each side swings by half of 200 mVpp differential
[signal]
vcm = 0.30
swing = 0.05

[operating_range]
supply = [1.62, 1.98]
temperature = [-40, 125]

[block]
rx = [8000.0]
resistor_width = 1.41
ibias = 10e-6
bias_branch = 10e-6
bandwidth = 60e6
peaking = 2.0

# PMOS input pair of both CCIIs, density in uA/um
[input_pair]
density = 0.1
l = 0.5
tail_vsd = 0.10

# gm/ID at tt and 27 C, L in um
[roles]
source_n = { gm_id = 12.0, l = 1.0 }
source_p = { gm_id = 16.0, l = 0.5 }
cascode_n = { gm_id = 15.0, l = 0.5 }
cascode_p = { gm_id = 14.0, l = 0.5 }
load_p = { gm_id = 10.0, l = 1.0 }
fold = 0.20
cascode_margin = 0.05

[ccii_in]
tail = 40e-6
branch = 10e-6
quiescent = 30e-6
replica_ratio = 4
sink = { gm_id = 11.0, l = 4.0 }
source = { gm_id = 8.0, l = 2.0 }
coupling = 1e-12
bias_resistor = 2e6
nulling = 1.0
phase_margin = 45.0

# Class A up to 1.5 times the peak current of 12.9 uA
[ccii_out]
tail = 20e-6
branch = 5e-6
quiescent = 22e-6
replica_ratio = 4
sink = { gm_id = 14.0, l = 4.0 }
source = { gm_id = 10.0, l = 4.0 }
coupling = 1e-12
bias_resistor = 2e6
nulling = 1.0
# The model reads the margin at code 000 up to 6 degrees above the loop bench
phase_margin = 54.0
# Z offset attempt 3 of designs/dpccii_runs.md, with its mirror loads at L = 1 um
pair_density = 0.03
fold_l = 4.0
load = { gm_id = 6.0, l = 1.0 }

[cmfb]
tail = 4e-6
correction = 10e-6
sink_l = 1.0
standing_l = 2.0
compensation = 2e-12

[inverter]
wn = 1.0
wp = 2.0
l = 0.15

# Unit on-resistance at tt, the input resistance of the ladder
[cdn]
resistance = 2000.0
unit_l = 2.0
unit_fingers = 1
