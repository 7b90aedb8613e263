* Made-up legacy corner of the fsig models tests, includes only
.include "../continuous/models_diodes.spice"
.include "tt_legacy.spice"
