* two made-up fin models for the geometry and card-copy tests

.model nmos_test bsimcmg_va type = 1
+geomod = 1      hfin = 3.0e-8    tfin = 8e-9      l = 2.1e-8
+xl = 2e-9       lint = -1e-9     ll = 2e-17       lln = 1
+rdsw = 150      rdswmin = 0      wr = 1           prt = 0
+tnom = 25       lrdsw = 0.5

.model pmos_test bsimcmg_va type = -1
+geomod = 2      hfin = 3.0e-8    tfin = 8e-9      deltaw = 2e-9
+lint = 1e-9
