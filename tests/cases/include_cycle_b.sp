* second file of an include cycle
.include include_cycle_a.sp
