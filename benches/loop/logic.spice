* Pomrel logic co-simulated: pomrel_cosim through ngspice's d_cosim
* The bridge and logic models, the register-write sources and the library path are in
* stimulus.spice. Every line into the analog part goes through 200 ohm.

* inputs: rst_n, ref, fb and late from the analog side, the write port from the stimulus
Aadc [rst_n ref fb late wr_en] [d_rst_n d_ref d_fb d_late d_wr_en] logic_in
Alogic [d_rst_n d_ref d_fb d_late d_wr_en d_a2 d_a1 d_a0 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0]
+ [d_band4 d_band3 d_band2 d_band1 d_band0 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0 d_b1 d_b0
+ d_m3 d_m2 d_m1 d_m0 d_pre d_gear d_cp_en d_pfd_rst d_div_rst d_out_en d_lock d_lol] logic

* outputs
Adac [d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0 d_b1 d_b0 d_m3 d_m2 d_m1 d_m0 d_pre d_gear d_cp_en
+ d_pfd_rst d_div_rst d_out_en d_lock d_lol]
+ [s6_drive s5_drive s4_drive s3_drive s2_drive s1_drive s0_drive b1_drive b0_drive m3_drive
+ m2_drive m1_drive m0_drive pre_drive gear_drive cp_en_drive pfd_rst_drive div_rst_drive
+ out_en_drive lock lol] logic_out
Rs6 s6_drive s6 200
Rs5 s5_drive s5 200
Rs4 s4_drive s4 200
Rs3 s3_drive s3 200
Rs2 s2_drive s2 200
Rs1 s1_drive s1 200
Rs0 s0_drive s0 200
Rb1 b1_drive b1 200
Rb0 b0_drive b0 200
Rm3 m3_drive m3 200
Rm2 m2_drive m2 200
Rm1 m1_drive m1 200
Rm0 m0_drive m0 200
Rpre pre_drive pre 200
Rgear gear_drive gear 200
Rcp_en cp_en_drive cp_en 200
Rpfd_rst pfd_rst_drive pfd_rst 200
Rdiv_rst div_rst_drive div_rst 200
Rout_en out_en_drive out_en 200
Clock lock 0 5f
Clol lol 0 5f
