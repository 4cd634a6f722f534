top switches and vcm divider, block bench

* supply and reference through the package, both up within 1 us
vsupply supply_pin 0 pwl(0 0 1u {vdd})
rsupply supply_pin supply_mid 0.5
lsupply supply_mid vdda 1n
vreference reference_pin 0 pwl(0 0 1u {vref})
rreference reference_pin reference_mid 0.5
lreference reference_mid vref 1n

* macro decoupling
xdecap_vdda vdda 0 vdda_decap
xdecap_ref vref 0 vref_decap

* cells, with ammeters on their supplies
vdivider vref divider_ref 0
xdivider divider_ref vcm 0 vcm_divider
vswitch_supply vdda switch_supply 0
vswitch_reference vref switch_reference 0
xswitch top_p top_n lsb_p lsb_n vcm switch_reference track switch_supply 0 top_switch

* msb units, d10 and d5 on group a, d9 to d6 on group b
xmsb_p_a1 top_p bottom_p_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_a2 top_p bottom_p_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_a3 top_p bottom_p_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_a4 top_p bottom_p_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_a5 top_p bottom_p_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_a6 top_p bottom_p_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_a7 top_p bottom_p_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_a8 top_p bottom_p_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_a9 top_p bottom_p_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_a10 top_p bottom_p_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_a11 top_p bottom_p_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_a12 top_p bottom_p_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_a13 top_p bottom_p_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_a14 top_p bottom_p_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_a15 top_p bottom_p_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_a16 top_p bottom_p_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_b1 top_p bottom_p_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_b2 top_p bottom_p_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_b3 top_p bottom_p_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_b4 top_p bottom_p_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_b5 top_p bottom_p_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_b6 top_p bottom_p_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_b7 top_p bottom_p_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_b8 top_p bottom_p_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_b9 top_p bottom_p_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_b10 top_p bottom_p_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_b11 top_p bottom_p_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_b12 top_p bottom_p_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_b13 top_p bottom_p_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_b14 top_p bottom_p_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_p_b15 top_p bottom_p_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_a1 top_n bottom_n_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_a2 top_n bottom_n_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_a3 top_n bottom_n_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_a4 top_n bottom_n_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_a5 top_n bottom_n_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_a6 top_n bottom_n_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_a7 top_n bottom_n_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_a8 top_n bottom_n_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_a9 top_n bottom_n_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_a10 top_n bottom_n_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_a11 top_n bottom_n_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_a12 top_n bottom_n_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_a13 top_n bottom_n_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_a14 top_n bottom_n_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_a15 top_n bottom_n_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_a16 top_n bottom_n_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_b1 top_n bottom_n_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_b2 top_n bottom_n_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_b3 top_n bottom_n_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_b4 top_n bottom_n_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_b5 top_n bottom_n_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_b6 top_n bottom_n_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_b7 top_n bottom_n_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_b8 top_n bottom_n_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_b9 top_n bottom_n_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_b10 top_n bottom_n_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_b11 top_n bottom_n_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_b12 top_n bottom_n_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_b13 top_n bottom_n_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_b14 top_n bottom_n_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xmsb_n_b15 top_n bottom_n_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* lsb units, with the p-side dither bits d2 to d0 on their own plate
xlsb_p_dither1 lsb_p bottom_p_dither sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_dither2 lsb_p bottom_p_dither sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_dither3 lsb_p bottom_p_dither sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_dither4 lsb_p bottom_p_dither sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_dither5 lsb_p bottom_p_dither sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_dither6 lsb_p bottom_p_dither sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_dither7 lsb_p bottom_p_dither sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_rest1 lsb_p bottom_p_rest sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_rest2 lsb_p bottom_p_rest sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_rest3 lsb_p bottom_p_rest sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_rest4 lsb_p bottom_p_rest sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_rest5 lsb_p bottom_p_rest sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_rest6 lsb_p bottom_p_rest sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_rest7 lsb_p bottom_p_rest sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_rest8 lsb_p bottom_p_rest sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_rest9 lsb_p bottom_p_rest sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_rest10 lsb_p bottom_p_rest sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_rest11 lsb_p bottom_p_rest sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_rest12 lsb_p bottom_p_rest sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_rest13 lsb_p bottom_p_rest sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_rest14 lsb_p bottom_p_rest sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_rest15 lsb_p bottom_p_rest sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_rest16 lsb_p bottom_p_rest sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_rest17 lsb_p bottom_p_rest sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_rest18 lsb_p bottom_p_rest sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_rest19 lsb_p bottom_p_rest sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_rest20 lsb_p bottom_p_rest sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_rest21 lsb_p bottom_p_rest sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_rest22 lsb_p bottom_p_rest sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_rest23 lsb_p bottom_p_rest sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_p_rest24 lsb_p bottom_p_rest sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n1 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n2 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n3 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n4 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n5 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n6 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n7 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n8 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n9 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n10 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n11 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n12 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n13 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n14 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n15 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n16 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n17 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n18 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n19 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n20 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n21 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n22 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n23 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n24 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n25 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n26 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n27 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n28 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n29 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n30 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlsb_n31 lsb_n bottom_n_lsb sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* bridges as in the array, met3 plate on lsb
xbridge_p top_p lsb_p sky130_fd_pr__cap_mim_m3_1 w=2.01 l=2.02
xbridge_n top_n lsb_n sky130_fd_pr__cap_mim_m3_1 w=2.01 l=2.02

* comparator input and top-plate wiring
ccomparator_p top_p 0 10f
ccomparator_n top_n 0 10f

* bottom-plate drives
* the msb groups see the 1 kOhm source and the 1 kOhm input switch while tracking, split so that
* each group settles with 0.56 ns. The lsb drivers have 1 ns edges.
rdrive_p_a drive_p_a bottom_p_a 3.9k
rdrive_p_b drive_p_b bottom_p_b 4.2k
rdrive_n_a drive_n_a bottom_n_a 3.9k
rdrive_n_b drive_n_b bottom_n_b 4.2k
rdrive_p_dither drive_p_dither bottom_p_dither 200
rdrive_p_rest drive_p_rest bottom_p_rest 200
rdrive_n_lsb drive_n_lsb bottom_n_lsb 200

* capacitance meter, a second cell in hold with its top and lsb nodes ramped up and down at 20 us
xprobe probe_top probe_top_n probe_lsb probe_lsb_n probe_cm probe_ref 0 vdda 0 top_switch
vprobe_cm probe_cm 0 0.6
vprobe_ref probe_ref 0 1.2
vprobe_top_n probe_top_n 0 0.6
vprobe_lsb_n probe_lsb_n 0 1.2
vprobe_top probe_top 0 pwl(0 0.5 20u 0.5 20.05u 0.7 20.1u 0.5)
vprobe_lsb probe_lsb 0 pwl(0 1.1 20u 1.1 20.05u 1.3 20.1u 1.1)

* four frames from 30 us, each 1 us
* A: +1.2 V differential after code 0, dither 0. B: -1.2 V after the full-scale code, dither 7.
* In each frame the plates jump to the input 62.5 ns after track rises, track falls at 187.5 ns,
* the start code is driven at 250 ns and the converged code at 600 ns. At 950 ns the plates return
* to their tracking levels for 25 ns, so that the droop is read against the same plate voltages.
* Power-down follows from 34 us.
vdrive_p_a drive_p_a 0 pwl(0 0 30.0625u 0 30.0627u {vref} 31.0625u {vref} 31.0627u 0 31.25u 0
+ 31.2502u {vref} 31.6u {vref} 31.6002u 0 32.0625u 0 32.0627u {vref} 33.0625u {vref} 33.0627u 0
+ 33.25u 0 33.2502u {vref} 33.6u {vref} 33.6002u 0)
vdrive_p_b drive_p_b 0 pwl(0 0 30.0625u 0 30.0627u {vref} 30.25u {vref} 30.2502u 0 30.6u 0 30.6002u
+ {vref} 31.0625u {vref} 31.0627u 0 32.0625u 0 32.0627u {vref} 32.25u {vref} 32.2502u 0 32.6u 0
+ 32.6002u {vref} 33.0625u {vref} 33.0627u 0)
vdrive_p_dither drive_p_dither 0 pwl(0 0 30.6u 0 30.601u {vref} 30.95u {vref} 30.951u 0 30.975u 0
+ 30.976u {vref} 31.25u {vref} 31.251u 0 31.95u 0 31.951u {vref} 31.975u {vref} 31.976u 0 32.6u 0
+ 32.601u {vref} 32.95u {vref} 32.951u 0 32.975u 0 32.976u {vref} 33.25u {vref} 33.251u 0 33.95u 0
+ 33.951u {vref} 33.975u {vref} 33.976u 0)
vdrive_p_rest drive_p_rest 0 pwl(0 0 30.0625u 0 30.0635u {vref} 30.25u {vref} 30.251u 0 30.6u 0
+ 30.601u {vref} 31.25u {vref} 31.251u 0 31.95u 0 31.951u {vref} 31.975u {vref} 31.976u 0 32.0625u 0
+ 32.0635u {vref} 32.25u {vref} 32.251u 0 32.6u 0 32.601u {vref} 33.25u {vref} 33.251u 0 33.95u 0
+ 33.951u {vref} 33.975u {vref} 33.976u 0)
vdrive_n_a drive_n_a 0 pwl(0 0 1u {vref} 30.0625u {vref} 30.0627u 0 31.0625u 0 31.0627u {vref}
+ 31.25u {vref} 31.2502u 0 31.6u 0 31.6002u {vref} 32.0625u {vref} 32.0627u 0 33.0625u 0 33.0627u
+ {vref} 33.25u {vref} 33.2502u 0 33.6u 0 33.6002u {vref})
vdrive_n_b drive_n_b 0 pwl(0 0 1u {vref} 30.0625u {vref} 30.0627u 0 30.25u 0 30.2502u {vref} 30.6u
+ {vref} 30.6002u 0 31.0625u 0 31.0627u {vref} 32.0625u {vref} 32.0627u 0 32.25u 0 32.2502u {vref}
+ 32.6u {vref} 32.6002u 0 33.0625u 0 33.0627u {vref})
vdrive_n_lsb drive_n_lsb 0 pwl(0 0 1u {vref} 30.6u {vref} 30.601u 0 30.95u 0 30.951u {vref} 30.975u
+ {vref} 30.976u 0 31.0625u 0 31.0635u {vref} 32.6u {vref} 32.601u 0 32.95u 0 32.951u {vref} 32.975u
+ {vref} 32.976u 0 33.0625u 0 33.0635u {vref})
vtrack track 0 pwl(0 0 1u {vdd} 30.1875u {vdd} 30.1877u 0 31u 0 31.0002u {vdd} 31.1875u {vdd}
+ 31.1877u 0 32u 0 32.0002u {vdd} 32.1875u {vdd} 32.1877u 0 33u 0 33.0002u {vdd} 33.1875u {vdd}
+ 33.1877u 0 34u 0 34.0002u {vdd})

.control
save v(top_p) v(top_n) v(lsb_p) v(lsb_n) v(vcm) v(vref) v(reference_pin)
save i(vdivider) i(vswitch_supply) i(vswitch_reference) i(vprobe_top) i(vprobe_lsb)
* the hold step is a fraction of a mV on 0.6 V
option reltol=1e-5
tran 0.1n 36u 0 2n

let first = 30e-6
let frame = 1e-6
meas tran vref_level find v(reference_pin) at=20u
* offsets rather than levels, since a measure keeps only seven digits
let vd = v(top_p) - v(top_n)
let vc = (v(top_p) + v(top_n))/2 - vref_level/2
let lp = v(lsb_p) - v(vref)
let ln = v(lsb_n) - v(vref)
define larger(a, b) (a + b + abs(a - b))/2

* settling at the sampling instant, hold step and droop, every frame
* the droop is read 730 ns apart and scaled to 1 us
let top_settle_mv = 0
let lsb_settle_mv = 0
let hold_step_diff_mv = 0
let hold_step_cm_mv = 0
let top_droop_mv = 0
let lsb_droop_mv = 0
foreach k 0 1 2 3
  let tsample = first + frame*$k + 187.5e-9
  let theld = first + frame*$k + 240e-9
  let tback = first + frame*$k + 970e-9
  meas tran vd_sample find vd at=$&tsample
  meas tran vd_held find vd at=$&theld
  meas tran vd_back find vd at=$&tback
  meas tran vc_sample find vc at=$&tsample
  meas tran vc_held find vc at=$&theld
  meas tran lp_sample find lp at=$&tsample
  meas tran ln_sample find ln at=$&tsample
  meas tran lp_held find lp at=$&theld
  meas tran ln_held find ln at=$&theld
  meas tran lp_back find lp at=$&tback
  meas tran ln_back find ln at=$&tback
  let top_settle_mv = larger(top_settle_mv, 1e3*abs(vd_sample))
  let lsb_settle_mv = larger(lsb_settle_mv, 1e3*larger(abs(lp_sample), abs(ln_sample)))
  let step = 1e3*(vd_held - vd_sample)
  let worse = abs(step) gt abs(hold_step_diff_mv)
  let hold_step_diff_mv = worse*step + (1 - worse)*hold_step_diff_mv
  let step = 1e3*(vc_held - vc_sample)
  let worse = abs(step) gt abs(hold_step_cm_mv)
  let hold_step_cm_mv = worse*step + (1 - worse)*hold_step_cm_mv
  let scale = 1e3*1e-6/(tback - theld)
  let top_droop_mv = larger(top_droop_mv, scale*abs(vd_back - vd_held))
  let lsb_droop_mv = larger(lsb_droop_mv, scale*larger(abs(lp_back - lp_held), abs(ln_back - ln_held)))
end
echo "top_settle_mv = $&top_settle_mv"
echo "lsb_settle_mv = $&lsb_settle_mv"
echo "hold_step_diff_mv = $&hold_step_diff_mv"
echo "hold_step_cm_mv = $&hold_step_cm_mv"
echo "top_droop_mv = $&top_droop_mv"
echo "lsb_droop_mv = $&lsb_droop_mv"

* node extremes from the first frame on
meas tran top_p_min_v min v(top_p) from=30u to=36u
meas tran top_p_max_v max v(top_p) from=30u to=36u
meas tran top_n_min_v min v(top_n) from=30u to=36u
meas tran top_n_max_v max v(top_n) from=30u to=36u
meas tran lsb_p_min_v min v(lsb_p) from=30u to=36u
meas tran lsb_p_max_v max v(lsb_p) from=30u to=36u
meas tran lsb_n_min_v min v(lsb_n) from=30u to=36u
meas tran lsb_n_max_v max v(lsb_n) from=30u to=36u
meas tran vcm_min_v min v(vcm) from=30u to=36u
meas tran vcm_max_v max v(vcm) from=30u to=36u

* vcm while the top plates float
let vcm_off = v(vcm) - vref_level/2
let vcm_low = 10
let vcm_high = -10
foreach k 0 1 2 3
  let tsample = first + frame*$k + 187.5e-9
  let tend = first + frame*($k + 1)
  meas tran low min vcm_off from=$&tsample to=$&tend
  meas tran high max vcm_off from=$&tsample to=$&tend
  let vcm_low = vcm_low - larger(vcm_low - low, 0)
  let vcm_high = larger(vcm_high, high)
end
let vcm_ripple_mv = 1e3*(vcm_high - vcm_low)
let vcm_error_mv = 1e3*larger(abs(vcm_high), abs(vcm_low))
echo "vcm_ripple_mv = $&vcm_ripple_mv"
echo "vcm_error_mv = $&vcm_error_mv"

* power-up, last time vcm is more than 1 mV from vref/2
let vcm_settle_us = 1e6*vecmax(time*(time lt first)*(abs(vcm_off) gt 1e-3))
echo "vcm_settle_us = $&vcm_settle_us"

* junction and overlap capacitance that the open switches add to a top plate and an lsb node
meas tran top_rising avg i(vprobe_top) from=20.01u to=20.04u
meas tran top_falling avg i(vprobe_top) from=20.06u to=20.09u
meas tran lsb_rising avg i(vprobe_lsb) from=20.01u to=20.04u
meas tran lsb_falling avg i(vprobe_lsb) from=20.06u to=20.09u
let switch_top_ff = 1e15*(top_falling - top_rising)/2/4e6
let switch_lsb_ff = 1e15*(lsb_falling - lsb_rising)/2/4e6
echo "switch_top_ff = $&switch_top_ff"
echo "switch_lsb_ff = $&switch_lsb_ff"

* currents in power-down, and from vdda while the switches are open
meas tran divider_avg avg i(vdivider) from=35u to=36u
meas tran supply_pd_avg avg i(vswitch_supply) from=35u to=36u
meas tran reference_pd_avg avg i(vswitch_reference) from=35u to=36u
meas tran supply_hold_avg avg i(vswitch_supply) from=33.7u to=33.94u
let divider_na = 1e9*divider_avg
let switch_supply_pd_na = 1e9*abs(supply_pd_avg)
let switch_reference_pd_na = 1e9*abs(reference_pd_avg)
let switch_supply_hold_na = 1e9*abs(supply_hold_avg)
echo "divider_na = $&divider_na"
echo "switch_supply_pd_na = $&switch_supply_pd_na"
echo "switch_reference_pd_na = $&switch_reference_pd_na"
echo "switch_supply_hold_na = $&switch_supply_hold_na"
quit
.endc

.end
