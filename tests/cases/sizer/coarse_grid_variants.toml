# Variants of the coarse-grid problem (coarse_grid.toml: the design case on a 0.5 um grid) for
# tests/test_sizer_search.py: the search must land within 2% of enumeration's best Q on each.
# The first one is where an early version of the search missed by 2.7% (at 0.25 um): the kit's
# smallest inner diameter stepped between 2 and 3 turns and stopped SLSQP at n = 2.
[[variant]]
inductance_nh = 2.5
frequency_ghz = 2.4
d_out_max_um = 400.0

[[variant]]
inductance_nh = 1.5
frequency_ghz = 5.0
d_out_max_um = 200.0

[[variant]]
inductance_nh = 4.0
frequency_ghz = 5.0
d_out_max_um = 400.0

[[variant]]
inductance_nh = 6.0
frequency_ghz = 1.0
d_out_max_um = 300.0

[[variant]]
inductance_nh = 10.0
frequency_ghz = 2.4
d_out_max_um = 200.0
