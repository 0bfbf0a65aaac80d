* cdac_array, extracted by Magic
.subckt cdac_array top_p top_n bot_p[9] bot_p[8] bot_p[7] bot_p[6] bot_p[5] bot_p[4] bot_p[3] bot_p[2] bot_p[1] bot_p[0] bot_n[9] bot_n[8] bot_n[7] bot_n[6] bot_n[5] bot_n[4] bot_n[3] bot_n[2] bot_n[1] bot_n[0] vss
X0 top_p bot_p[9] sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 top_n bot_n[9] sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 bot_p[9] top_p 2.477e-15
Cw1 bot_n[9] top_n 2.48e-15 0.1
Rsubstrate untied_substrate 0 1m
.ends cdac_array
