.subckt coil p n

* SERIES BRANCH
* 4.35 ohm in all gives a differential Q of 10 at 2.4 GHz, substrate loss included
rs1 p a 2.175
ls a b 3n
rs2 b n 2.175

* SUBSTRATE
cp1 p sub1 40f
rp1 sub1 0 300
cp2 n sub2 40f
rp2 sub2 0 300
.ends
