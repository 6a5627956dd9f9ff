# the 385 ohm crossing at tt with the logic as its kit-cell netlist in
# transistors, outside CI
# The background deck is rewritten to include the synthesised netlist in place
# of the co-simulation, to wake up at 432 ohm and to run one background
# calibration at 385 ohm, whose update is the crossing; its fine steps move
# to that update edge at 2550 ns. The co-simulation gives every gate bit one
# bridge delay, and this run gives each its own flip-flop and driver. The
# rewritten deck is checked for every change, so that a stale pattern cannot
# leave the co-simulation in. Failed dynamic or true gmin stepping is no
# failure when source stepping then finds the operating point, as it does
# here. Device bypass is turned off: it can skip a flip-flop's evaluation on
# a clock edge, and on this netlist built with drive-4 clock gates it made
# the step counter jump from 0 to 15 at the first edge.

background_netlist_folder := build/background_netlist

background-netlist: benches/background.sp benches/measure.py benches/corner.sh build/synth/becat_ctrl.spice \
  $(NETLISTS) build/extracted/becat_array.spice build/extracted/becat_reference.spice \
  build/extracted/becat_comparator.spice build/extracted/becat_driver.spice
	rm -rf $(background_netlist_folder) && mkdir -p $(background_netlist_folder)
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $(background_netlist_folder)/.spiceinit
	sed -e 's|^\.include \$$ROOT/spice/becat_ctrl_cosim\.spice$$|.include $$ROOT/build/synth/becat_ctrl.spice|' \
	  -e '/^\.model becat_ctrl_logic d_cosim /d' \
	  -e 's/^\.param wake_ohm=.*/.param wake_ohm=432/' \
	  -e 's/^\.param first_ohm=.*/.param first_ohm=385/' \
	  -e 's/^\.param record_end=.*/.param record_end=3500n/' \
	  -e 's/^\.param fine_start=.*/.param fine_start=2549n/' \
	  -e 's/^\.option klu bypass=1$$/.option klu bypass=0/' \
	  benches/background.sp > $(background_netlist_folder)/background.sp
	grep -q '^\.include $$ROOT/build/synth/becat_ctrl\.spice$$' $(background_netlist_folder)/background.sp
	! grep -qE 'd_cosim|becat_ctrl_cosim' $(background_netlist_folder)/background.sp
	test $$(grep -cE '^\.param (wake_ohm=432|first_ohm=385|record_end=3500n|fine_start=2549n)$$' \
	  $(background_netlist_folder)/background.sp) -eq 4
	grep -qx '\.option klu bypass=0' $(background_netlist_folder)/background.sp
	sh benches/corner.sh -s tt $(background_netlist_folder)/background.sp $(CURDIR) \
	  > $(background_netlist_folder)/deck.sp
	cd $(background_netlist_folder) && /usr/bin/time -f 'ngspice: %U s of CPU, %e s of wall time' \
	  -o time.txt ngspice -b deck.sp > run.log 2>&1
	! grep -iE '^error|fatal|failed' $(background_netlist_folder)/run.log \
	  | grep -vxE 'Warning: (Dynamic|True) gmin stepping failed' | grep -q .
	cat $(background_netlist_folder)/time.txt
	python3 benches/measure.py crossing --folder $(background_netlist_folder) --vdd 1.8 \
	  | tee $(background_netlist_folder)/figures.txt

.PHONY: background-netlist
