Cw0 bkp2 topp 4.3968e-15
Cw1 bsn topn 2.748e-1.5
Cw2 bkn0 topp 0.5496e-15
