* supplies and reference from the bench, each through 1 nH and 0.5 Ohm
vsupply_a supply_a 0 {vdd}
lvdda supply_a vdda_r 1n
rvdda vdda_r vdda 0.5
vsupply_d supply_d 0 {vdd}
lvddd supply_d vddd_r 1n
rvddd vddd_r vddd 0.5
vreference reference 0 {vref}
lvref reference vref_r 1n
rvref vref_r vref 0.5
