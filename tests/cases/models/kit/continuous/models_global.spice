* Made-up global parameters of the fsig models tests
.param mc_mm_factor=mismatch_factor*mc_mm_switch
.param demo_tox=4.1e-9
