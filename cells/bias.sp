* placeholder until the block is designed
.subckt bias vbuf vdet vdd vss
.ends bias
