* first file of an include cycle
.include include_cycle_b.sp
