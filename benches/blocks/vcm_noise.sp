vcm divider noise, block bench

* supply and reference through the package
vsupply supply_pin 0 {vdd}
rsupply supply_pin supply_mid 0.5
lsupply supply_mid vdda 1n
csupply vdda 0 2p
vreference reference_pin 0 dc {vref} ac 0
rreference reference_pin reference_mid 0.5
lreference reference_mid vref 1n
xdecap vref 0 vref_decap

* divider, and the top switches in power-down with a lumped array on each node
vdivider vref divider_ref 0
xdivider divider_ref vcm 0 vcm_divider
xswitch top_p top_n lsb_p lsb_n vcm vref vdda vdda 0 top_switch
xarray_p top_p 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xarray_n top_n 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xlsb_p lsb_p 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xlsb_n lsb_n 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* reference divider of ideal resistors, 1.7 MOhm a half as the poly bars at tt
vcheck check_ref 0 dc {vref} ac 0
rcheck_upper check_ref check 1.7Meg
rcheck_lower check 0 1.7Meg
ccheck check 0 3p

.control
op
let ohm = v(vref)/i(vdivider)
set divider_ohm = "$&ohm"

* vcm over 1 Hz to 10 GHz, then the density at 10 Hz against the ideal divider
* the poly bars make full thermal noise if the ratio is 1, after scaling by the square root of
* the resistance. Every analysis opens its own plot, so the results are carried in variables.
noise v(vcm) vreference dec 10 1 10g
let total = 1e6*onoise_total
set vcm_noise_uv = "$&total"
let density = noise1.onoise_spectrum[10]
set poly_density = "$&density"
noise v(check) vcheck dec 10 1 10g
let density = noise3.onoise_spectrum[10]
let resistor_noise_ratio = ($poly_density/density)/sqrt($divider_ohm/3.4e6)
echo "vcm_noise_uv = $vcm_noise_uv"
echo "resistor_noise_ratio = $&resistor_noise_ratio"
quit
.endc

.end
