* COIL
.subckt coil p n
* pi model of the differential coil, Q 10 at 2.4 GHz
ls p mid 3n
rs mid n 4.5
cp1 p sub1 40f
rp1 sub1 0 300
cp2 n sub2 40f
rp2 sub2 0 300
.ends
