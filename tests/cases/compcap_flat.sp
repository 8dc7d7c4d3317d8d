* compcap_flat.sp : flat netlist written the way an extractor names devices

.subckt ldo VIN VSS VOUT VFB
C0 CAX VOUT sky130_fd_pr__cap_mim_m3_1 w=10u l=10u
C1 GATE VOUT sky130_fd_pr__cap_mim_m3_1 w=20u l=20u
C2 GATE VOUT 3.2f
C3 CAX VSS sky130_fd_pr__cap_mim_m3_1 w=30u l=30u
.ends ldo
