Becat stack finger: on-resistance with the source and drain resistance of each view
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8

* stimulus: gates at vdd, 20 mV across each stack, as in the array at rest
vgate gate 0 {vdd}
vextracted drain_extracted 0 0.02
vdrawn drain_drawn 0 0.02
vschematic drain_schematic 0 0.02

* one finger of the stacked switch in each view, junctions as extracted:
* Magic writes no nrd or nrs, so the kit's defaults apply; the drawn stack
* has 0.09 um of diffusion from gate to contact at W = 2 um; the schematic
* takes xschem's 0.29 um
xupper_extracted drain_extracted gate middle_extracted 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.35 as=0.35 pd=2.35 ps=2.35
xlower_extracted middle_extracted gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.35 as=0.35 pd=2.35 ps=2.35
xupper_drawn drain_drawn gate middle_drawn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.35 as=0.35 pd=2.35 ps=2.35 nrd=0.045 nrs=0.045
xlower_drawn middle_drawn gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.35 as=0.35 pd=2.35 ps=2.35 nrd=0.045 nrs=0.045
xupper_schematic drain_schematic gate middle_schematic 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.35 as=0.35 pd=2.35 ps=2.35 nrd=0.145 nrs=0.145
xlower_schematic middle_schematic gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.35 as=0.35 pd=2.35 ps=2.35 nrd=0.145 nrs=0.145

.control
set num_threads=1
op
let finger_ohm_extracted = -0.02 / i(vextracted)
let finger_ohm_drawn = -0.02 / i(vdrawn)
let finger_ohm_schematic = -0.02 / i(vschematic)
echo "finger_ohm_extracted = $&finger_ohm_extracted"
echo "finger_ohm_drawn = $&finger_ohm_drawn"
echo "finger_ohm_schematic = $&finger_ohm_schematic"
.endc
.end
