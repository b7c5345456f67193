* bkp2 2 % over its four units, bkp4 1 % over its sixteen, bsn 5 % over its one
Cw0 bkp2 topp 4.3968e-15
Cw1 bkp4 topp 8.7936e-15
Cw2 bsn topn 2.748e-15

* onto the other side's top plate, 1 % of bkn0 and 0.5 % of bkp4's model
Cw3 bkn0 topp 0.5496e-15
Cw4 bkp4 topn 4.3968e-15

* summing nodes and outputs, one in femtofarads
Cw5 sump vssa 80e-15
Cw6 sumn vssa 60e-15
Cw7 y1p vssa 50e-15
Cw8 y1n vssa 50f
