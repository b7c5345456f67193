* sumn 5 % over sump, y1n 20 % over y1p
Cw0 sump vssa 57e-15
Cw1 sumn vssa 60e-15
Cw2 y1p vssa 40e-15
Cw3 y1n vssa 50e-15
