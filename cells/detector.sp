* placeholder until the block is designed
.subckt detector inp inn vdet out ref vdd vss
.ends detector
