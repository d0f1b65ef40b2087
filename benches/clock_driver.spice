* Bench clock driver

* Two inverters of the kit's devices on their own supply, so that CLK gets
* the rounded edges of a real buffer instead of a source whose slope jumps
* at each corner. The second stage drives the CLK pin's 50 fF in about 80 ps.
.subckt clock_driver vdd vss in out
xn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp1 mid in vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp2 out mid vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
.ends
