* Made-up model library of the fsig models tests, whose first section has no .endl
.lib tt
.include parameters/fet_tt.spice
.include continuous/models_fet.spice

.lib ss
.include parameters/fet_tt.spice
.endl ss
