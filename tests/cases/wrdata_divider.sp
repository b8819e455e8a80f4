wrdata format sample
vin in 0 0
r1 in mid 1k
r2 mid low 1k
r3 low 0 2k
.control
dc vin 0 1 0.25
wrdata wrdata_divider.txt v(mid) v(low)
.endc
.end
