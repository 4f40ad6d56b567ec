# A bad input for tests/test_sizer_inputs.py: spacing below the kit's 2.1 um
name = "bad input: spacing_below_kit"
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
spacing_um = 1.5
grid_um = 0.5
