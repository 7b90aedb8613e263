* Made-up second definition of demo_nfet for the fsig models tests
.SUBCKT DEMO_NFET d g s b
msky130 d g s b demo_nfet__model
.ENDS DEMO_NFET
