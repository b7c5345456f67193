* a fifth unit under bkp2
X100 topp bkp2 cap_cmim l=6u w=6u

* summing nodes and outputs
Cw0 sump vssa 80e-15
Cw1 sumn vssa 80e-15
Cw2 y1p vssa 50e-15
Cw3 y1n vssa 50e-15
