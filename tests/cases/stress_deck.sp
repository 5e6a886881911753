stress known-answer case, hand-written
.include stress_cells.spice
Vdd vdd 0 1.2
Vrail rail 0 3.3
XTOP vdd rail mid 0 pair
XHV mid rail 0 0 sg13_hv_nmos w=1u l=1u ng=1
.control
tran 1n 1u
.endc
.end
