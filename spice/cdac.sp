.subckt cdac top lsb b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 vss

* msb sub-array, capm on top
xc10_1 top b10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc10_2 top b10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc10_3 top b10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc10_4 top b10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc10_5 top b10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc10_6 top b10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc10_7 top b10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc10_8 top b10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc10_9 top b10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc10_10 top b10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc10_11 top b10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc10_12 top b10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc10_13 top b10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc10_14 top b10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc10_15 top b10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc9_1 top b9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc9_2 top b9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc9_3 top b9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc9_4 top b9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc9_5 top b9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc9_6 top b9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc9_7 top b9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc9_8 top b9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc8_1 top b8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc8_2 top b8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc8_3 top b8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc8_4 top b8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc7_1 top b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc7_2 top b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc6_1 top b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5_1 top b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* lsb sub-array, capm on lsb
xc4_1 lsb b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_2 lsb b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_3 lsb b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_4 lsb b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_5 lsb b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_6 lsb b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_7 lsb b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_8 lsb b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_9 lsb b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_10 lsb b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_11 lsb b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_12 lsb b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_13 lsb b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_14 lsb b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_15 lsb b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_16 lsb b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_1 lsb b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_2 lsb b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_3 lsb b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_4 lsb b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_5 lsb b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_6 lsb b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_7 lsb b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_8 lsb b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2_1 lsb b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2_2 lsb b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2_3 lsb b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2_4 lsb b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1_1 lsb b1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1_2 lsb b1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc0_1 lsb b0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* bridge
* 2.01 x 2.02 um against the 2 um unit, with about 0.85 fF of drawn coupling beside it, so that
* d4 to d0 add up to 31.0 to 31.2 LSB against d5 with the lsb parasitic at every corner. Its met3
* plate is on lsb, so that no bit plate couples straight into top.
xbridge top lsb sky130_fd_pr__cap_mim_m3_1 w=2.01 l=2.02

* dummies
* a ring of 36 around the 8 x 8 core and one in its spare slot, so that every active
* unit has the same neighbours when etched
xdummy vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=37

.ends cdac
