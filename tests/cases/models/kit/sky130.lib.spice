* Made-up model library of the fsig models tests
* Licence block, kept in every subset

* Typical corner
.lib tt
.param mc_mm_switch=0
.param corner_factor=1

.include parameters/fet_tt.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.include continuous/models_hv.spice
.include continuous/models_diodes.spice
.include corners/tt.spice
.endl tt

* Typical corner with mismatch
.LIB tt_mm
.param mc_mm_switch=1
.param corner_factor=1

.include parameters/fet_tt.spice
.include "continuous/models_global.spice"
.inc continuous/models_fet.spice
.include continuous/models_hv.spice
.include continuous/models_diodes.spice
.include corners/tt.spice
.ENDL tt_mm
