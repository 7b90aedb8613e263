* Made-up model library of the fsig models tests, which includes an absent file
.lib tt
.include parameters/fet_tt.spice
.include continuous/models_absent.spice
.endl tt
