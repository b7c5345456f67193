* bkp1 3 % over two units, bkn3 2 % over eight
Cw0 bkp1 topp 3.2976e-15
Cw1 bkn3 topn 8.7936e-15

* bkn1 2 % onto topp, bkp0 1 % onto topn
Cw2 bkn1 topp 2.1984e-15
Cw3 bkp0 topn 0.5496e-15

* summing nodes and outputs
Cw4 sump vssa 80e-15
Cw5 sumn vssa 80e-15
Cw6 y1p vssa 50e-15
Cw7 y1n vssa 50e-15
