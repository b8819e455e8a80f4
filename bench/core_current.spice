* R1 is r1_units of the string's units and an n+ segment of w=2 l=6. This reference is one unit and
* 1/r1_units of the segment, so a deck's core current is (nb - eb) times its current at 1 V over r1_units.
.param r1_units=24.875
.csparam r1_units=r1_units
vunit unit 0 1
xunit unit unit_nd 0 sky130_fd_pr__res_high_po w=1.41 l=3.5
xunit_nd unit_nd 0 0 sky130_fd_pr__res_generic_nd w=2 l={6/r1_units}
