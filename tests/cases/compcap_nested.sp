* compcap_nested.sp : regulator-shaped netlist for the compcap bench's tests

.subckt unit TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends unit

.subckt pair TOP BOT
XA TOP BOT unit
XB BOT TOP unit
.ends pair

.subckt bias Q VSS
XC1 Q VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends bias

.subckt ldo VIN VSS VOUT VFB
XCC CAX VOUT unit
XCM GATE VOUT pair
XCM2 VOUT GATE sky130_fd_pr__cap_mim_m3_1 w=5 l=5
+ m=2
XBIAS Q VSS bias
XM1 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
C1 CAX VSS 1p
.ends ldo
