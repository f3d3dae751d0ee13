* Gm pair and switching quad

.subckt gm_quad rfp rfn lobp lobn ifp ifn ibgm vss tailp tailn

* bias the Gm gates from a replica
xmr ibgm ibgm vss vss sg13_lv_nmos w=32u l=0.26u ng=4   ; one whole M1 unit, 140 uA sets 1.1 mA in M1 and M2 (1:8)
xrgp ibgm rfp vss rppd w=0.5u l=8u b=0                  ; 4.2 kOhm against 120 Ohm of Cgg at 2.45 GHz, RC 7 ns
xrgn ibgm rfn vss rppd w=0.5u l=8u b=0                  ; as xrgp

* split M1 into eight common-centroid instances
xm1a tailp rfp vss vss sg13_lv_nmos w=32u l=0.26u ng=4  ; 4.3 uA/um, gm/ID 15.8 typ and 14 fast_hot, gm1 17 mS (gm/ID table, L 0.26)
xm1b tailp rfp vss vss sg13_lv_nmos w=32u l=0.26u ng=4  ; 67 um2 in all, sigma(Vos1) about 0.72 mV with delvto and 2 nm dl
xm1c tailp rfp vss vss sg13_lv_nmos w=32u l=0.26u ng=4
xm1d tailp rfp vss vss sg13_lv_nmos w=32u l=0.26u ng=4
xm1e tailp rfp vss vss sg13_lv_nmos w=32u l=0.26u ng=4
xm1f tailp rfp vss vss sg13_lv_nmos w=32u l=0.26u ng=4
xm1g tailp rfp vss vss sg13_lv_nmos w=32u l=0.26u ng=4
xm1h tailp rfp vss vss sg13_lv_nmos w=32u l=0.26u ng=4

* mirror M1 for M2
xm2a tailn rfn vss vss sg13_lv_nmos w=32u l=0.26u ng=4
xm2b tailn rfn vss vss sg13_lv_nmos w=32u l=0.26u ng=4
xm2c tailn rfn vss vss sg13_lv_nmos w=32u l=0.26u ng=4
xm2d tailn rfn vss vss sg13_lv_nmos w=32u l=0.26u ng=4
xm2e tailn rfn vss vss sg13_lv_nmos w=32u l=0.26u ng=4
xm2f tailn rfn vss vss sg13_lv_nmos w=32u l=0.26u ng=4
xm2g tailn rfn vss vss sg13_lv_nmos w=32u l=0.26u ng=4
xm2h tailn rfn vss vss sg13_lv_nmos w=32u l=0.26u ng=4

* commutate the RF current
xm3 ifp lobp tailp vss sg13_lv_nmos w=48u l=0.13u ng=12  ; 11.5 uA/um at crossover, gm/ID 12.4 (gm/ID table, L 0.13), tail 0.18 V least and 0.22 V mean at slow_cold
xm4 ifn lobn tailp vss sg13_lv_nmos w=48u l=0.13u ng=12  ; wider adds tail capacitance and loses more than it steers
xm5 ifp lobn tailn vss sg13_lv_nmos w=48u l=0.13u ng=12
xm6 ifn lobp tailn vss sg13_lv_nmos w=48u l=0.13u ng=12

.ends gm_quad
