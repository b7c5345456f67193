* sump 25 % over sumn, y1n 10 % over y1p
Cw0 sump vssa 80e-15
Cw1 sumn vssa 60e-15
Cw2 y1p vssa 45e-15
Cw3 y1n vssa 50e-15
