* Made-up model library of the fsig models tests, whose only section has no .endl
.lib tt
.include parameters/fet_tt.spice
.include continuous/models_fet.spice
