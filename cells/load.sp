* placeholder until the block is designed
.subckt load outp outn rfout_p rfout_n vdd
.ends load
