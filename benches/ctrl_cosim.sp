* ctrl in the run through d_cosim, with 10 ps bridges and 50 ps edges
* the inputs and outputs are listed most significant bit first, as rtl/ctrl_cosim.sv packs them
aadc_ctrl [phase4 phase3 phase2 phase1 phase0 stride1 stride0 test rst_n clk]
+ [d_phase4 d_phase3 d_phase2 d_phase1 d_phase0 d_stride1 d_stride0 d_test d_rst_n d_clk] ctrl_in
.model ctrl_in adc_bridge in_low=0.5 in_high=0.7 rise_delay=10p fall_delay=10p
actrl [d_phase4 d_phase3 d_phase2 d_phase1 d_phase0 d_stride1 d_stride0 d_test d_rst_n d_clk]
+ [d_done d_reading2 d_reading1 d_reading0 d_state4 d_state3 d_state2 d_state1 d_state0 d_gs39 d_gs38
+ d_gs37 d_gs36 d_gs35 d_gs34 d_gs33 d_gs32 d_gs31 d_gs30 d_gs29 d_gs28 d_gs27 d_gs26 d_gs25 d_gs24
+ d_gs23 d_gs22 d_gs21 d_gs20 d_gs19 d_gs18 d_gs17 d_gs16 d_gs15 d_gs14 d_gs13 d_gs12 d_gs11 d_gs10
+ d_gs9 d_gs8 d_gs7 d_gs6 d_gs5 d_gs4 d_gs3 d_gs2 d_gs1 d_gs0] ctrl_model
.model ctrl_model d_cosim simulation="$ROOT/build/ctrl/ctrl_cosim.so" delay=10p
adac_ctrl [d_done d_reading2 d_reading1 d_reading0 d_state4 d_state3 d_state2 d_state1 d_state0 d_gs39 d_gs38
+ d_gs37 d_gs36 d_gs35 d_gs34 d_gs33 d_gs32 d_gs31 d_gs30 d_gs29 d_gs28 d_gs27 d_gs26 d_gs25 d_gs24
+ d_gs23 d_gs22 d_gs21 d_gs20 d_gs19 d_gs18 d_gs17 d_gs16 d_gs15 d_gs14 d_gs13 d_gs12 d_gs11 d_gs10
+ d_gs9 d_gs8 d_gs7 d_gs6 d_gs5 d_gs4 d_gs3 d_gs2 d_gs1 d_gs0]
+ [done reading2 reading1 reading0 state4 state3 state2 state1 state0 gs39 gs38 gs37 gs36 gs35 gs34 gs33
+ gs32 gs31 gs30 gs29 gs28 gs27 gs26 gs25 gs24 gs23 gs22 gs21 gs20 gs19 gs18 gs17 gs16 gs15 gs14 gs13
+ gs12 gs11 gs10 gs9 gs8 gs7 gs6 gs5 gs4 gs3 gs2 gs1 gs0] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* gate words into the drivers through 100 ohm
rg0 gs0 g0 100
rg1 gs1 g1 100
rg2 gs2 g2 100
rg3 gs3 g3 100
rg4 gs4 g4 100
rg5 gs5 g5 100
rg6 gs6 g6 100
rg7 gs7 g7 100
rg8 gs8 g8 100
rg9 gs9 g9 100
rg10 gs10 g10 100
rg11 gs11 g11 100
rg12 gs12 g12 100
rg13 gs13 g13 100
rg14 gs14 g14 100
rg15 gs15 g15 100
rg16 gs16 g16 100
rg17 gs17 g17 100
rg18 gs18 g18 100
rg19 gs19 g19 100
rg20 gs20 g20 100
rg21 gs21 g21 100
rg22 gs22 g22 100
rg23 gs23 g23 100
rg24 gs24 g24 100
rg25 gs25 g25 100
rg26 gs26 g26 100
rg27 gs27 g27 100
rg28 gs28 g28 100
rg29 gs29 g29 100
rg30 gs30 g30 100
rg31 gs31 g31 100
rg32 gs32 g32 100
rg33 gs33 g33 100
rg34 gs34 g34 100
rg35 gs35 g35 100
rg36 gs36 g36 100
rg37 gs37 g37 100
rg38 gs38 g38 100
rg39 gs39 g39 100

* status outputs into the tester
rstatus_done done 0 100k
rstatus_reading2 reading2 0 100k
rstatus_reading1 reading1 0 100k
rstatus_reading0 reading0 0 100k
rstatus_state4 state4 0 100k
rstatus_state3 state3 0 100k
rstatus_state2 state2 0 100k
rstatus_state1 state1 0 100k
rstatus_state0 state0 0 100k
