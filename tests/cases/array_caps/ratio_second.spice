* bkp1 2 % over two units, bkn3 3 % over eight
Cw0 bkp1 topp 2.1984e-15
Cw1 bkn3 topn 13.1904e-15

* bkn1 1 % onto topp, bkp0 2 % onto topn
Cw2 bkn1 topp 1.0992e-15
Cw3 bkp0 topn 1.0992e-15

* summing nodes and outputs
Cw4 sump vssa 80e-15
Cw5 sumn vssa 80e-15
Cw6 y1p vssa 50e-15
Cw7 y1n vssa 50e-15
