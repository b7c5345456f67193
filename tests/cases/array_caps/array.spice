* sampling array with every unit in place and no wiring

* P side
X0 topp bsp cap_cmim l=6u w=6u
X1 topp bkp0 cap_cmim l=6u w=6u
X2 topp bkp1 cap_cmim l=6u w=6u
X3 topp bkp1 cap_cmim l=6u w=6u
X4 topp bkp2 cap_cmim l=6u w=6u
X5 topp bkp2 cap_cmim l=6u w=6u
X6 topp bkp2 cap_cmim l=6u w=6u
X7 topp bkp2 cap_cmim l=6u w=6u
X8 topp bkp3 cap_cmim l=6u w=6u
X9 topp bkp3 cap_cmim l=6u w=6u
X10 topp bkp3 cap_cmim l=6u w=6u
X11 topp bkp3 cap_cmim l=6u w=6u
X12 topp bkp3 cap_cmim l=6u w=6u
X13 topp bkp3 cap_cmim l=6u w=6u
X14 topp bkp3 cap_cmim l=6u w=6u
X15 topp bkp3 cap_cmim l=6u w=6u
X16 topp bkp4 cap_cmim l=6u w=6u
X17 topp bkp4 cap_cmim l=6u w=6u
X18 topp bkp4 cap_cmim l=6u w=6u
X19 topp bkp4 cap_cmim l=6u w=6u
X20 topp bkp4 cap_cmim l=6u w=6u
X21 topp bkp4 cap_cmim l=6u w=6u
X22 topp bkp4 cap_cmim l=6u w=6u
X23 topp bkp4 cap_cmim l=6u w=6u
X24 topp bkp4 cap_cmim l=6u w=6u
X25 topp bkp4 cap_cmim l=6u w=6u
X26 topp bkp4 cap_cmim l=6u w=6u
X27 topp bkp4 cap_cmim l=6u w=6u
X28 topp bkp4 cap_cmim l=6u w=6u
X29 topp bkp4 cap_cmim l=6u w=6u
X30 topp bkp4 cap_cmim l=6u w=6u
X31 topp bkp4 cap_cmim l=6u w=6u
X32 topp bgp cap_cmim l=2.975u w=6u

* N side
X33 topn bsn cap_cmim l=6u w=6u
X34 topn bkn0 cap_cmim l=6u w=6u
X35 topn bkn1 cap_cmim l=6u w=6u
X36 topn bkn1 cap_cmim l=6u w=6u
X37 topn bkn2 cap_cmim l=6u w=6u
X38 topn bkn2 cap_cmim l=6u w=6u
X39 topn bkn2 cap_cmim l=6u w=6u
X40 topn bkn2 cap_cmim l=6u w=6u
X41 topn bkn3 cap_cmim l=6u w=6u
X42 topn bkn3 cap_cmim l=6u w=6u
X43 topn bkn3 cap_cmim l=6u w=6u
X44 topn bkn3 cap_cmim l=6u w=6u
X45 topn bkn3 cap_cmim l=6u w=6u
X46 topn bkn3 cap_cmim l=6u w=6u
X47 topn bkn3 cap_cmim l=6u w=6u
X48 topn bkn3 cap_cmim l=6u w=6u
X49 topn bkn4 cap_cmim l=6u w=6u
X50 topn bkn4 cap_cmim l=6u w=6u
X51 topn bkn4 cap_cmim l=6u w=6u
X52 topn bkn4 cap_cmim l=6u w=6u
X53 topn bkn4 cap_cmim l=6u w=6u
X54 topn bkn4 cap_cmim l=6u w=6u
X55 topn bkn4 cap_cmim l=6u w=6u
X56 topn bkn4 cap_cmim l=6u w=6u
X57 topn bkn4 cap_cmim l=6u w=6u
X58 topn bkn4 cap_cmim l=6u w=6u
X59 topn bkn4 cap_cmim l=6u w=6u
X60 topn bkn4 cap_cmim l=6u w=6u
X61 topn bkn4 cap_cmim l=6u w=6u
X62 topn bkn4 cap_cmim l=6u w=6u
X63 topn bkn4 cap_cmim l=6u w=6u
X64 topn bkn4 cap_cmim l=6u w=6u
X65 topn bgn cap_cmim l=2.975u w=6u

* dummies
X66 vssa vssa cap_cmim l=6u w=6u
