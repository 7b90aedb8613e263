* Made-up model library of the fsig models tests, which defines one device twice
.lib tt
.include continuous/models_fet.spice
.include continuous/models_extra.spice
.endl tt
