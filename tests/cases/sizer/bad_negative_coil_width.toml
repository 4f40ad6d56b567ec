# A bad input for tests/test_sizer_inputs.py (--analyse): coil.width_um is negative
name = "design case on a 0.5 um grid"
technology = "../../../sizer/design_case.toml"

[target]
inductance_nh = 4.0
tolerance = 0.02
guard = 0.001
frequency_ghz = 2.4
drive = "differential"
d_out_max_um = 300.0

[search]
sides = [4, 8]
turns_min = 2
turns_max = 8
turn_step = 1
width_min_um = 2.0
width_max_um = 40.0
d_in_min_um = 20.0
d_in_max_um = 290.0
spacing_um = 2.1
grid_um = 0.01

[coil]
sides = 8
turns = 3
width_um = -14.0
d_in_um = 207.64
