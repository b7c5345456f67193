* y1n is not named
Cw0 sump vssa 80e-15
Cw1 sumn vssa 80e-15
Cw2 y1p vssa 50e-15
