* ----------------------------------------------------------------------------
* tgate.spice  Transmission gate for the switched-capacitor blocks
* ----------------------------------------------------------------------------
.subckt tgate a b en enb vdd vss

* near minimum, for low charge injection
xn  a en  b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp  a enb b vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends tgate
