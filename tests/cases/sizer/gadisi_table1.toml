# Technology of the GADISI study ("GADISI - Genetic Algorithms Applied to the Automatic Design
# of Integrated Spiral Inductors", Pereira, Fino, Coito and Ventim-Neves, DoCEIS 2010), its Table 1.
[technology]
name = "GADISI study, Table 1"
kit = "none"
conductivity_s_per_m = 3.773584905660377e7   # sigma = 1 / 2.65e-8 Ohm m (Table 1)
# The one assumed conductor thickness: Table 1 gives none. 1.20 um is fitted on case A's Q
# (3.90 at 0.8 GHz, Table 3: 1.199 um, rounded to 0.01 um); case C is the check. The same for both.
thickness_um = 1.20
eps0_f_per_m = 8.85e-12                      # Table 1
eps_r_oxide = 1.0                            # Table 1
oxide_um = 600.0                             # t_ox, Table 1
underpass_oxide_um = 600.0                   # Table 1 gives one oxide; Cs uses it too
csub_f_per_m2 = 4.0e-6                       # Table 1
gsub_s_per_m2 = 2.43e5                       # Table 1
