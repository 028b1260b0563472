.subckt gruvane_ladder vrt vrb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16

* the cell has no substrate port, so every rppd body goes to vrb, the lowest node

* bottom half segment
* 10/2.14: 62.5 ohm a segment, 1 kohm in all
* each half segment is two units in parallel, so that it matches the units
xrb1 vrb tap1 vrb rppd w=10u l=2.14u
xrb2 vrb tap1 vrb rppd w=10u l=2.14u

* unit segments
xr1 tap1 tap2 vrb rppd w=10u l=2.14u
xr2 tap2 tap3 vrb rppd w=10u l=2.14u
xr3 tap3 tap4 vrb rppd w=10u l=2.14u
xr4 tap4 tap5 vrb rppd w=10u l=2.14u
xr5 tap5 tap6 vrb rppd w=10u l=2.14u
xr6 tap6 tap7 vrb rppd w=10u l=2.14u
xr7 tap7 tap8 vrb rppd w=10u l=2.14u
xr8 tap8 tap9 vrb rppd w=10u l=2.14u
xr9 tap9 tap10 vrb rppd w=10u l=2.14u
xr10 tap10 tap11 vrb rppd w=10u l=2.14u
xr11 tap11 tap12 vrb rppd w=10u l=2.14u
xr12 tap12 tap13 vrb rppd w=10u l=2.14u
xr13 tap13 tap14 vrb rppd w=10u l=2.14u
xr14 tap14 tap15 vrb rppd w=10u l=2.14u
xr15 tap15 tap16 vrb rppd w=10u l=2.14u

* top half segment
xrt1 tap16 vrt vrb rppd w=10u l=2.14u
xrt2 tap16 vrt vrb rppd w=10u l=2.14u

.ends gruvane_ladder
