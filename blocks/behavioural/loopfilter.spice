* LOOP FILTER STAND-IN
.subckt loopfilter vtune trk preset vpre vdd vss r=26k c1=63p c2=7p

* FILTER
rz vtune mid {r}
c1 mid vss {c1}
c2 vtune vss {c2}

* SWITCHES
sbypass vtune mid trk vss switch
spreset vtune vpre preset vss switch
.model switch sw vt=0.9 vh=0.05 ron=200 roff=1e12
.ends
