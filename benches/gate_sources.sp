* word at the drivers' inputs, 100 ohm source each
vg0 gs0 0 0
rg0 gs0 g0 100
vg1 gs1 0 0
rg1 gs1 g1 100
vg2 gs2 0 0
rg2 gs2 g2 100
vg3 gs3 0 0
rg3 gs3 g3 100
vg4 gs4 0 0
rg4 gs4 g4 100
vg5 gs5 0 0
rg5 gs5 g5 100
vg6 gs6 0 0
rg6 gs6 g6 100
vg7 gs7 0 0
rg7 gs7 g7 100
vg8 gs8 0 0
rg8 gs8 g8 100
vg9 gs9 0 0
rg9 gs9 g9 100
vg10 gs10 0 0
rg10 gs10 g10 100
vg11 gs11 0 0
rg11 gs11 g11 100
vg12 gs12 0 0
rg12 gs12 g12 100
vg13 gs13 0 0
rg13 gs13 g13 100
vg14 gs14 0 0
rg14 gs14 g14 100
vg15 gs15 0 0
rg15 gs15 g15 100
vg16 gs16 0 0
rg16 gs16 g16 100
vg17 gs17 0 0
rg17 gs17 g17 100
vg18 gs18 0 0
rg18 gs18 g18 100
vg19 gs19 0 0
rg19 gs19 g19 100
vg20 gs20 0 0
rg20 gs20 g20 100
vg21 gs21 0 0
rg21 gs21 g21 100
vg22 gs22 0 0
rg22 gs22 g22 100
vg23 gs23 0 0
rg23 gs23 g23 100
vg24 gs24 0 0
rg24 gs24 g24 100
vg25 gs25 0 0
rg25 gs25 g25 100
vg26 gs26 0 0
rg26 gs26 g26 100
vg27 gs27 0 0
rg27 gs27 g27 100
vg28 gs28 0 0
rg28 gs28 g28 100
vg29 gs29 0 0
rg29 gs29 g29 100
vg30 gs30 0 0
rg30 gs30 g30 100
vg31 gs31 0 0
rg31 gs31 g31 100
vg32 gs32 0 0
rg32 gs32 g32 100
vg33 gs33 0 0
rg33 gs33 g33 100
vg34 gs34 0 0
rg34 gs34 g34 100
vg35 gs35 0 0
rg35 gs35 g35 100
vg36 gs36 0 0
rg36 gs36 g36 100
vg37 gs37 0 0
rg37 gs37 g37 100
vg38 gs38 0 0
rg38 gs38 g38 100
vg39 gs39 0 0
rg39 gs39 g39 100
