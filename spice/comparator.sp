.subckt comparator inp inn clk en outp outn vdda vss

* clock gate
xgate_clk_p gate clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate rise 0.13 ns (tt)
xgate_en_p gate en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds gate high with en low
xgate_en_n gate en stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of two, gate fall 65 ps (tt)
xgate_clk_n stack clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of two, gate fall 65 ps (tt)
cgate gate vss 2f $ estimated wire load, tail and four resets

* tail and input pair
* the tail is a switch, not a current source. At ss_cold the input pair needs 0.98 V of the 1.11 V
* above the common mode, so the tail runs in triode and the input pair's |Vgs| sets the current.
xtail tail gate vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.26 V drop (tt); 0.18 um leaks 40 times less than 0.15 um at ff_hot
xin_p intp inn tail vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 um for a 6.4 mV offset sigma with the wider cross pair (5 seeds, tt); 8.4 fF at the input
xin_n intn inp tail vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 um for a 6.4 mV offset sigma with the wider cross pair (5 seeds, tt); 8.4 fF at the input
xint_p intp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 43 fF, integration time for 0.31 mV noise at ff_hot
xint_n intn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 43 fF, integration time for 0.31 mV noise at ff_hot

* regeneration
xcross_pp outp outn intp vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um, at 2 um its mismatch added 3 mV of offset sigma
xcross_pn outn outp intn vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um, at 2 um its mismatch added 3 mV of offset sigma
xcross_np outp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outp 0.2 V to 1.2 V in 0.65 ns (tt)
xcross_nn outn outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outn 0.2 V to 1.2 V in 0.65 ns (tt)
cout_p outp vss 2f $ estimated wire load to the latch
cout_n outn vss 2f $ estimated wire load to the latch

* reset
xreset_ip intp gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, clears intp to 18 mV in 0.9 ns
xreset_in intn gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, clears intn to 18 mV in 0.9 ns
xreset_op outp gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xreset_on outn gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

.ends comparator
