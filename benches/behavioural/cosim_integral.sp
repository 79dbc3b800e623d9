Integral path in d_cosim with kit inverters at its pins

* Kit-sized inverter
.subckt inv_x1 in out vdd vss
Nmn out in vss vss nmos_rvt l=20n nfin=3 $ INVx1 pull-down
Nmp out in vdd vdd pmos_rvt l=20n nfin=3 $ INVx1 pull-up
Cw_out out vss {0.15f*wire}
.ends

Vdd vdd 0 {vdd}

* Reference clock, rising edges at 2 ns + k * 4 ns after the inverter
Vref ref_src 0 PULSE({vdd} 0 2n 20p 20p 1.98n 4n)
Xref ref_src clk_a vdd 0 inv_x1

* Sampler decision, changing 100 ps after a clock edge as a flop would
* Down until 50 ns, up until 90 ns, alternating every cycle until 126 ns, then up
Vearly early_src 0 PWL(0 0 50.1n 0 50.12n {vdd}
+ 90.1n {vdd} 90.12n 0 94.1n 0 94.12n {vdd} 98.1n {vdd} 98.12n 0
+ 102.1n 0 102.12n {vdd} 106.1n {vdd} 106.12n 0 110.1n 0 110.12n {vdd}
+ 114.1n {vdd} 114.12n 0 118.1n 0 118.12n {vdd} 122.1n {vdd} 122.12n 0
+ 126.1n 0 126.12n {vdd})
Xearly early_src early_a vdd 0 inv_x1

* Control levels, reset released at 9 ns and enable high from 11 to 723 ns
Vrst rst_a 0 PWL(0 0 9n 0 9.02n {vdd})
Venable enable_a 0 PWL(0 0 11n 0 11.02n {vdd} 723n {vdd} 723.02n 0)
Vrestart restart_a 0 0

* fine_init = 600
Vinit9 init9_a 0 {vdd}
Vinit8 init8_a 0 0
Vinit7 init7_a 0 0
Vinit6 init6_a 0 {vdd}
Vinit5 init5_a 0 0
Vinit4 init4_a 0 {vdd}
Vinit3 init3_a 0 {vdd}
Vinit2 init2_a 0 0
Vinit1 init1_a 0 0
Vinit0 init0_a 0 0

* Bridges into the logic
Ain [clk_a rst_a enable_a early_a restart_a restart_a restart_a restart_a
+ init9_a init8_a init7_a init6_a init5_a init4_a init3_a init2_a init1_a init0_a]
+ [clk_d rst_d enable_d early_d restart_d kistart2_d kistart1_d kistart0_d
+ init9_d init8_d init7_d init6_d init5_d init4_d init3_d init2_d init1_d init0_d] to_logic
* Keep XSPICE delays off whole picoseconds. An event that lands within
* rounding of a 1 ps time step aborts the run with "Timestep too small".
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=3.3p fall_delay=3.3p

* Integral path, input {clk, rst_n, enable, early, restart, ki_start[2:0], fine_init[9:0]}
* ki_start is held at 0 (8 LSB), from the same grounded source as restart
* and output {fine_unit[14:0], fine[9:0], fine_int[9:0], ki_lock, fine_sat}, top bit first
Aintegral [clk_d rst_d enable_d early_d restart_d kistart2_d kistart1_d kistart0_d
+ init9_d init8_d init7_d init6_d init5_d init4_d init3_d init2_d init1_d init0_d]
+ [unit14_d unit13_d unit12_d unit11_d unit10_d unit9_d unit8_d unit7_d
+ unit6_d unit5_d unit4_d unit3_d unit2_d unit1_d unit0_d
+ fine9_d fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d
+ int9_d int8_d int7_d int6_d int5_d int4_d int3_d int2_d int1_d int0_d lock_d sat_d] integral
.model integral d_cosim simulation="ivlng" sim_args=["pll_integral_cosim.vvp"] delay=60.4p

* Bridges out of the logic
Aunit [unit14_d unit13_d unit12_d unit11_d unit10_d unit9_d unit8_d unit7_d
+ unit6_d unit5_d unit4_d unit3_d unit2_d unit1_d unit0_d]
+ [unit14_a unit13_a unit12_a unit11_a unit10_a unit9_a unit8_a unit7_a
+ unit6_a unit5_a unit4_a unit3_a unit2_a unit1_a unit0_a] to_supply
Afine [fine9_d fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d]
+ [fine9_a fine8_a fine7_a fine6_a fine5_a fine4_a fine3_a fine2_a fine1_a fine0_a] to_supply
Aobserve [int9_d int8_d int7_d int6_d int5_d int4_d int3_d int2_d int1_d int0_d lock_d sat_d]
+ [int9_a int8_a int7_a int6_a int5_a int4_a int3_a int2_a int1_a int0_a lock_a sat_a] to_supply
.model to_supply dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p

* Fine bank inputs, the 15 units and the six binary bits, one kit inverter and 0.5 fF each
Xunit14 unit14_a bank_unit14 vdd 0 inv_x1
Xunit13 unit13_a bank_unit13 vdd 0 inv_x1
Xunit12 unit12_a bank_unit12 vdd 0 inv_x1
Xunit11 unit11_a bank_unit11 vdd 0 inv_x1
Xunit10 unit10_a bank_unit10 vdd 0 inv_x1
Xunit9 unit9_a bank_unit9 vdd 0 inv_x1
Xunit8 unit8_a bank_unit8 vdd 0 inv_x1
Xunit7 unit7_a bank_unit7 vdd 0 inv_x1
Xunit6 unit6_a bank_unit6 vdd 0 inv_x1
Xunit5 unit5_a bank_unit5 vdd 0 inv_x1
Xunit4 unit4_a bank_unit4 vdd 0 inv_x1
Xunit3 unit3_a bank_unit3 vdd 0 inv_x1
Xunit2 unit2_a bank_unit2 vdd 0 inv_x1
Xunit1 unit1_a bank_unit1 vdd 0 inv_x1
Xunit0 unit0_a bank_unit0 vdd 0 inv_x1
Xload5 fine5_a bank5 vdd 0 inv_x1
Xload4 fine4_a bank4 vdd 0 inv_x1
Xload3 fine3_a bank3 vdd 0 inv_x1
Xload2 fine2_a bank2 vdd 0 inv_x1
Xload1 fine1_a bank1 vdd 0 inv_x1
Xload0 fine0_a bank0 vdd 0 inv_x1
Cunit14 bank_unit14 0 0.5f
Cunit13 bank_unit13 0 0.5f
Cunit12 bank_unit12 0 0.5f
Cunit11 bank_unit11 0 0.5f
Cunit10 bank_unit10 0 0.5f
Cunit9 bank_unit9 0 0.5f
Cunit8 bank_unit8 0 0.5f
Cunit7 bank_unit7 0 0.5f
Cunit6 bank_unit6 0 0.5f
Cunit5 bank_unit5 0 0.5f
Cunit4 bank_unit4 0 0.5f
Cunit3 bank_unit3 0 0.5f
Cunit2 bank_unit2 0 0.5f
Cunit1 bank_unit1 0 0.5f
Cunit0 bank_unit0 0 0.5f
Cbank5 bank5 0 0.5f
Cbank4 bank4 0 0.5f
Cbank3 bank3 0 0.5f
Cbank2 bank2 0 0.5f
Cbank1 bank1 0 0.5f
Cbank0 bank0 0 0.5f

* Codes read back as numbers
Bfine fine_code 0 V = (512*v(fine9_a) + 256*v(fine8_a) + 128*v(fine7_a) + 64*v(fine6_a)
+ + 32*v(fine5_a) + 16*v(fine4_a) + 8*v(fine3_a) + 4*v(fine2_a) + 2*v(fine1_a) + v(fine0_a)) / {vdd}
Bint int_code 0 V = (512*v(int9_a) + 256*v(int8_a) + 128*v(int7_a) + 64*v(int6_a)
+ + 32*v(int5_a) + 16*v(int4_a) + 8*v(int3_a) + 4*v(int2_a) + 2*v(int1_a) + v(int0_a)) / {vdd}
* Code the bank sees, 64 a unit plus the binary bits
Bdco dco_code 0 V = (64*(v(unit14_a) + v(unit13_a) + v(unit12_a) + v(unit11_a) + v(unit10_a)
+ + v(unit9_a) + v(unit8_a) + v(unit7_a) + v(unit6_a) + v(unit5_a) + v(unit4_a) + v(unit3_a)
+ + v(unit2_a) + v(unit1_a) + v(unit0_a)) + 32*v(fine5_a) + 16*v(fine4_a) + 8*v(fine3_a)
+ + 4*v(fine2_a) + 2*v(fine1_a) + v(fine0_a)) / {vdd}
Bmismatch code_mismatch 0 V = v(dco_code) - v(fine_code)
Block lock_level 0 V = v(lock_a) / {vdd}
Bsat sat_level 0 V = v(sat_a) / {vdd}

.tran 1p 1000n 0 1p
.save v(fine_code) v(dco_code) v(code_mismatch) v(int_code) v(lock_level) v(sat_level)

* Expected by hand. The retimed decision leaves reset at 0, so the first step
* is 8 up and the second halves the gain: 608 - 10 * 4 = 568 at 57 ns, then
* 568 + 10 * 2 = 588 at 97 ns, then 596 + 36/64 at the 1/16 LSB floor. The
* code the bank sees equals the binary code throughout.
.meas tran fine_int_down find v(int_code) at=57n
.meas tran fine_int_up find v(int_code) at=97n
.meas tran ki_lock_up find v(lock_level) at=97n
.meas tran fine_int_final find v(int_code) at=999n
.meas tran fine_average avg v(fine_code) from=724n to=980n
.meas tran ki_lock_final find v(lock_level) at=999n
.meas tran fine_sat_final find v(sat_level) at=999n
.meas tran dco_average avg v(dco_code) from=724n to=980n
.meas tran unit_excess max v(code_mismatch) from=1n to=999n
.meas tran unit_shortfall min v(code_mismatch) from=1n to=999n

.end
