* cells of known size for the transistor count: top holds 3 devices, 2 inverters and a nand
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt l=21n nfin=1
Nn y a vss vss nmos_lvt l=21n nfin=1
.ends
.subckt nand a b y vdd vss
Mp1 y a vdd vdd pmos l=21n
Mp2 y b vdd vdd pmos l=21n
Nn1 y a mid vss nmos_lvt
+ l=21n nfin=1
Nn2 mid b vss vss nmos_lvt l=21n nfin=1
Rw y 0 1k $ not a transistor
.ends
.subckt top a b y vdd vss
Xinv1 a an vdd vss inv
Xinv2 b bn vdd vss
+ inv
Xnand an bn y vdd vss nand params: w=1
N1 y a vss vss nmos_lvt l=21n nfin=2
N2 y b vss vss nmos_lvt l=21n nfin=2
N3 y vdd vss vss nmos_lvt l=21n nfin=2 $ Xfake is no instance
C1 y vss 1f
.ends
