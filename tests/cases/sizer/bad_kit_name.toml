# A bad input for tests/test_sizer_inputs.py: an unknown kit name
name = "design case on a 0.5 um grid"

[technology]
name = "IHP SG13G2 TopMetal2"
kit = "nokit"                  # the kit's inductor rules: w >= 2.0 um, s >= 2.1 um, integer turns >= 2, 0.01 um grid
metal = "TopMetal2"
sheet_resistance_mohm_sq = 11.0     # RSTM2 target, process specification 2.13
thickness_um = 3.0                  # TTM2, process specification 2.16
tc1_per_k = 3.8e-3                  # TC1RSTM2 (3800 ppm/K), process specification 2.13 and A.af (T0 300 K)
tnom_c = 27.0                       # measurements at T0 = 27 C, process specification 1.2
eps_r_oxide = 4.1                   # inter-metal oxide, process specification Fig. 1.1.1
underpass_oxide_um = 2.8            # TILTM2: TopMetal2 over its TopMetal1 underpass (Cs), process specification 2.16
substrate_resistivity_ohm_cm = 50.0 # RSBLK target, process specification 2.13
eps_r_silicon = 11.9                # process specification Fig. 1.1.2
substrate_depth_um = 100.0          # effective substrate depth: an assumption, doc/sizer.md

# Activ (silicon surface) up to the bottom of TopMetal2, process specification 2.16: the
# isolators TILD0..TILD4, TILDTM1, TILTM2 and the metals between them (Metal1..Metal5, TopMetal1).
[technology.oxide_stack_nm]
TILD0 = 640
TMET1 = 420
TILD1 = 540
TMET2 = 490
TILD2 = 540
TMET3 = 490
TILD3 = 540
TMET4 = 490
TILD4 = 540
TMET5 = 490
TILDTM1 = 850
TTM1 = 2000
TILTM2 = 2800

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
grid_um = 0.5
