Link settling between pairs 2 and 3

* Feed the cells
vsupply supply 0 {vdd}

* Assert word lines at zero
vwl wl 0 pwl(0 0 50p {vdd})
vwlb wlb 0 pwl(0 {vdd} 50p 0)

* Hold unused devices at pair levels
vpair2 pair2 0 {0.625*vdd}
vpair3 pair3 0 {0.375*vdd}

* Join single devices
* Pair 2 reaches the link from its low line BLB through device B, and pair 3
* from its high line BL through device A.
xsingle2 pair2 single2 pair2 single_link wl wlb 0 supply cell_pair_pmos_data1
xsingle3 single3 pair3 single_link pair3 wl wlb 0 supply cell_pair_nmos_data1
csingle2 single2 0 25f
csingle3 single3 0 25f

* Join transmission gates
xgate2 pair2 gate2 pair2 gate_link wl wlb 0 supply cell_pair_link_data1
xgate3 gate3 pair3 gate_link pair3 wl wlb 0 supply cell_pair_link_data1
cgate2 gate2 0 25f
cgate3 gate3 0 25f

* Start lines at pair levels
.ic v(single2)={0.625*vdd} v(single3)={0.375*vdd} v(gate2)={0.625*vdd} v(gate3)={0.375*vdd}

* Run two microseconds
* The single-device link takes some hundreds of ns at ss_cold, hence the long
* run. A step of at most 20 ps keeps the tt figures within 0.2% of a 1 ps run.
* The run ends half a step off the 20 ps grid, since a run that ends on it can
* leave ngspice a last step of 1e-23 s, which it refuses as too small.
.tran 10p 2.00001u 0 20p

* Measure settling in ns
* A link has settled once its two lines differ by less than 1% of their mean,
* so that each lies within 0.5% of it, and stay so to the end of the run. A
* link still outside the band at the end prints no figure.
.control
run
let time_ns = time*1e9
let final = length(time) - 1

* Measure the single-device link
let single_ratio = abs(v(single2)-v(single3))/(v(single2)+v(single3))
if single_ratio[final] < 0.005
  meas tran single_ns find time_ns when single_ratio=0.005 cross=last
else
  echo the single-device link has not settled by the end of the run
end

* Measure the transmission-gate link
let gate_ratio = abs(v(gate2)-v(gate3))/(v(gate2)+v(gate3))
if gate_ratio[final] < 0.005
  meas tran gate_ns find time_ns when gate_ratio=0.005 cross=last
else
  echo the transmission-gate link has not settled by the end of the run
end
.endc

.end
