* int_offset_fine: the int_offset bench with a 0.05 ns step limit, the reference of make steps

.control
set fine
.endc
.include int_offset.sp
.end
