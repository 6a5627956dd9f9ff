Design failures
===============

Each failure met while building the first cut, with its cause and the fix.

Leg switch fingers rejected by the models
  A leg's switch drawn as one device with nf fingers of 0.42 um stopped
  ngspice with a fatal BSIM4 parameter error (negative mobility). The kit's
  nfet_01v8 bins by total width, so a 6.72 um device with 16 fingers took the
  5 to 7 um bin and evaluated it at 0.42 um. Each finger is now its own
  0.42 um device, repeated by the kit device's mult.

Switch share too high with narrow fingers
  The first leg sizes, taken from a 10 um device, gave switches of 1.85 times
  the planned on-resistance, because a 0.42 um finger has that much more
  resistance per micron. The finger counts went up by about 1.7 (base unit 56,
  bank unit 16).

Switch share misread at sizing
  The sizing script reported the share against a poly width of 2.056 um, but
  the kit's res_generic_po narrows a 2 um resistor to 1.944 um. The lengths
  were fitted to simulated leg resistance, so every leg is exact at tt, but the
  share measured at the switch is 5.6 to 8.6%, below the 11 to 14% the script
  printed. The switches are wider than needed; their fingers are to be trimmed
  when the sizes are frozen.

Leakage read thirty times low
  A first survey of nfet off-current gave 3 pA/um at ff_hot instead of
  97 pA/um, because the runs had no .spiceinit with ngbehavior=hsa. Every block
  bench now writes one into its run folder, as signoff does.

Reference leaking through its upper switch
  With the tap pulled to vss (or left open) in power-down, the 1200 um upper
  switch held vdd across it and leaked about 40 uA at ff_hot. A keeper now
  holds the tap at vdd when off, which is also where zq sits, and the lower
  switch went to L = 0.25 um.

Comparator hysteresis
  With the NAND SR latch directly on the StrongARM outputs, each node's load
  depended on the held decision, and the trip points were +1.80 and -1.50 mV.
  Two inverters on each side now give both nodes the same load; the trips
  agree within 0.001 mV.

Comparator offset from the tap's own capacitance
  With the real reference, the offset was 1.05 mV: the tap carries 0.12 pF of
  resistor-to-substrate capacitance beyond its MIM, so its kick was smaller
  than the plus gate's. The plus-side MIM now equals the tap's MIM plus that
  capacitance, and the minus gate carries the same wire-load estimate as the
  plus gate. The offset is 0.15 mV.

Comparator leakage in power-down
  Four pfet_01v8 at L = 0.15 um in the latch buffers leaked 52 nA each at
  ff_hot, 209 nA in all, the whole budget of the analog blocks. They are
  pfet_01v8_hvt now, and the comparator leaks 0.58 nA.

Logic stepped twice a clock
  An adc_bridge with in_low below in_high passes every edge through an unknown
  state, which Icarus takes as 0 to x to 1, two rising edges. The sequencer ran
  twice as fast (ready by edge 6). The bridges now have one threshold at vdd/2.

Wide co-simulation port
  A single 52-bit output vector gave no output events and ngspice hung: the
  Icarus link carries at most 32 bits a port. The thermometer has its own
  30-bit vector and the rest a 22-bit one.

Isolation cells in the synthesised logic
  ABC chose lpflow isolation buffers, which have other supply pins. They and
  the probe cells are excluded from mapping.

Array bench lost its figures
  The array bench computed r50 from vectors made in the operating point's own
  plot, which could no longer be seen after the return to the const plot, so
  ngspice reported that the vector was not available. Each figure is now a
  const-plot vector preset to a sentinel before its operating point, so a
  failed operating point also leaves the sentinel and is detected.

Stress check blind to missing probes
  The overshoot measurement judged only the probe triples present, so a probe
  that found no node dropped out silently. It now takes the list of stacks
  from the array's netlist and fails on any stack without its drain, middle
  and gate columns, and on any empty or short column.

Replica bank's low bits strong
  Replica bits 0 to 2 cannot take a fractional finger (ideal 3/8, 3/4 and 3/2
  of a 2 um finger), so they have one, one and two. Their switch share is
  lower, and at ss_cold they read 3.2, 1.3 and 1.3% above the main bits over
  8 (``make replica-bit-weights``). That is at most about 0.1 LSB of
  code-dependent error, and is accepted.

Driver bench off the leg
  The driver bench still loaded its drivers with the first cut's four-port leg
  and 0.42 um fingers. It now copies the array's heaviest gate nets: the base
  leg with its half-LSB element (388 um of gate) on the two-finger driver and
  the bank's top bit (192 um) on the one-finger driver.

Layout cell named after a path
  Saving the layout as build/layout/becat_array made that path the top cell's
  name, and signoff found no becat_array. The script now changes into the
  output folder before it saves and writes the GDS.

Gate nets in pieces
  LVS found base, replica and trial4 without some of their gates, because a
  net's lines left different rows on different sides. Metal1 lanes outside
  the guard ring now join the lines of one net on each side, and metal2 over
  the top joins the two sides.

Design rules met while drawing
  A vdd gate line touched a short stack's last diffusion row (poly.4): that
  row is cut to 0.265 um. Stacks lay more than 15 um from a substrate tap
  (LU.2): a p-tap strip now runs beside each edge's stacks. Metal3 and metal4
  wider than 3 um need 0.4 um spacing (m3.3cd, m4.5ab): lines and strips keep
  0.45 um. The guard ring's contact strips met at its corners (ct.2, mcon.2)
  and now stop 1 um short. Vertically stacked segments rounded to different
  lengths on Magic's grid (55.270 against 55.275 um) and failed the one-length
  test: every coordinate and length is snapped to the 5 nm grid.

Pad label on a zq riser
  The pad label at the centre of the metal4 plate landed on a zq riser in one
  of the plate's slots, and LVS found pad and zq shorted. The label sits at the
  plate's lower end, clear of the slots. The same slip is kept as a planted
  fault of the array's configuration.

Drawn area twice the budget
  The first floorplan, five rows of unequal size in two columns, drew
  0.0975 mm2 against 0.05 mm2, with about 45% of it empty and 30% of each
  row's height in stacks and lines. The array is now one band: each column
  holds a group of segments from its lower edge and one from its upper edge,
  stacks sit at the edge of an element's last segment, series strings fold
  within a column, and source and gate lines run in metal3 over the stacks.
  It draws 0.0480 mm2.

Wiring over budget
  The first floorplan's pad and vss wiring came to 0.21 ohm each, most of it
  in the single via1 and via2 of each element and the few via3 cuts to the
  straps. Plates over the whole array, cut arrays on every entry and the
  element's own cuts weighted by its share of the conductance give 0.084 and
  0.067 ohm. zq and vss_replica are sized in the script to 8 times those.

Calibration four times slower on the extracted array
  Each 2 um switch finger is its own device in the extracted netlist (1442 in
  all), and one calibration run at tt took 245 s of CPU against 20 s on the
  schematic, too slow for 65 runs in CI. KLU, device bypass and a 5 ns
  ceiling on the time step bring it to 86 s, with the same code, trace and r50
  to five digits. The array bench went from 79 to 11 s with KLU, and the
  overshoot bench from 130 to 36 s with KLU and a 50 ps ceiling, with the
  same figures.

Linearity sweep stalled at ff_cold
  On the extracted array at ff_cold, every point of the 161-point dc sweep
  failed its Newton iteration and fell back to gmin stepping, and the bench
  took over eight minutes against one at the other corners. The likely cause
  is the inner nodes of off stacks, which carry almost no leakage at -40 C,
  but no run has isolated it. The bench now solves only the two points 20 mV
  apart around 0.2 V and around 0.9 V that the measurement uses, as four
  short sweeps, in 30 s, with the same figure.

Probes lost on the extracted array
  The overshoot bench's probes of the stacks' drain and middle nets did not
  resolve on the extracted netlist. The flat netlist names an inner net
  xbase0_drain rather than xbase0.drain, and LVS cannot tell the parallel
  units of a group apart, so their inner nets kept Magic's own names. The
  layout now labels each stack's drain and middle net in the top cell (not as
  ports), and the bench probes those names.

pd falling with clk high counted as a clock edge
  The input clock gate opened the moment pd fell, so with clk high the
  synchroniser's reset release and its first clock edge came together. The
  RTL counted that edge (ready on the 11th rising edge), the kit-cell netlist
  did not (the 12th), and silicon would race. An a21o now holds the gate's
  stop input high until clk is low, so the first edge is always the next
  rising one and ready comes on the 12th edge in both phases, in the RTL and
  the netlist alike. Code final moves from 1.00 to 1.10 us at tt.

RTL flip-flops unknown when pd starts high
  The RTL clears its flip-flops on a rising edge of pd, and a pd declared
  high at time zero makes no edge, so the RTL and the model stayed unknown
  and never calibrated. The kit cells clear on the level. The reset test, the
  logic bench and the model's drivers start pd unknown and raise it, as at
  power-up.

Clock tree through the hold loop
  The stock flow's clock-tree step crashed (signal 11) on the a21o's loop,
  which sits on the clock network. The tree is built from the input gate's
  output, the only net that needs one. Before the loop was cut in the SDC,
  clk also reached the gated clock inverted through the and2b's A_N pin and
  timed the core registers on both edges (-2.6 ns of setup at floorplan). The
  A1 to X arc is cut and clk stops as a clock at the a21o's output.

Clock period read as picoseconds
  The stock flow passed the SDC's 100 ns period to abc as 100 ps.
  ABC_CLOCK_PERIOD_IN_PS is set to 100000.

Removal race at the fast corner
  After the clock tree the synchroniser's reset release missed removal by
  0.20 ns at the fast corner, against the core clock that arrives later
  through the clock-gate cell. The flow's hold repair put in one buffer.

Model fitted on one view and judged on the other
  The model took its switch from the xschem leg, whose fingers carry
  nrd = nrs = 0.29/W, and was judged against the extracted array, where
  Magic writes no nrd or nrs and the kit's defaults apply. One stack finger
  reads 934 ohm at tt in the schematic and 788 ohm as extracted
  (``make stack-finger-tt``), so the model's code was one or two above the
  transistors' and model.error_ohm reached 0.78 ohm at ss_cold, most of it
  the view difference. The model now fits its element on leg 0 of the
  extracted array, through the drain net that the layout labels, and the
  schematic leg serves only the silicon estimate. The drawn stack has
  0.09 um of diffusion from each gate to its contact row, nrd = nrs = 0.045
  at W = 2 um, and a finger with those reads 739 ohm at tt: 6% below the
  extracted view and 21% below the schematic's. The drawn diffusion
  therefore supports the extracted view, and the silicon estimate with the
  schematic's resistance is the pessimistic side.

ngspice reads < in let as a redirection
  A comparison written with < inside let gave an empty vector, and every leg
  stayed on. The deck uses lt.

MIM bottom plate open in the reference's LVS
  A minimum-size via2 near the MIM, or stacked on the guard ring's cuts, got
  no cut in Magic's GDS, and Magic said only "3 problems occurred". The cut
  strips are now larger than one cut and clear of the capacitor, and the
  layout rule fails when Magic reports a problem.

A via left out where the rows moved
  Redrawing the reference's switches in fewer rows moved everything above
  them, and the via2 at the tap strap's centre lost its cut: Magic places
  cuts on a fixed grid, so a one-cut via holds a cut only where it happens
  to meet the grid. That via and its via3 are now wider than the grid's
  pitch.

Reference switches too costly for the whole macro
  The reference's switches drawn as 240 and 96 fingers of 5 um put 336
  devices into every calibration transient, which took 117 s at tt against
  89 s with the schematic reference. Fingers of 20 um (60 and 24) keep the
  switch resistance and bring the run to 99 s.

Latch-up spacing in the reference and comparator
  The reference's pfet rows were up to 40 um from the only n-tap, and the
  comparator's nmos row more than 15 um from a substrate tap (Magic's LU.2
  and LU.3). Tap strips were added below, among and above the rows.

Reference keeper too narrow for its straps
  The 0.42 um keeper had no room for two via straps over its diffusion. It
  is 1 um wide and 1.2 um long, the same W/L.

Gate contacts on both sides
  The kit's transistor generator alternates gate contacts above and below a
  row even with botc 0. The reference's rows have gate bars on both sides,
  joined on metal1 at the row's left.

MIM counted twice by the extraction
  The kit's MIM generator covers the whole top plate with metal4, and Magic
  added 69 fF of metal4 to metal3 beside the comparator's copy capacitor,
  which put -0.87 mV on plus. The comparator's MIM takes a contact strip
  alone (ccov 10), 10 fF. The reference's MIM keeps full coverage, about 93
  fF on the tap in all; the whole-macro calibration at tt read the same r50
  and code as with the schematic reference.

Comparator routing unbalanced
  Gate and drain tracks at different heights left minus beside tail and
  drain_minus beside vss, and half tracks of unequal length gave drain_plus
  0.85 fF more: +2.2 mV of offset. The tracks swap places at the axis, a vss
  shield runs between the gates and tail, and every half track reaches the
  outer units. The offset without mismatch is now 0.03 mV at tt.

Comparator pair too small as drawn
  The 32 um2 pair, drawn as 8 separate 4/1 fingers a side, read 4.2 mV in
  one tt sample of 12, 3.8 mV of it from the pair. Fingers of 8/1 (64 um2)
  bring the sigma to 0.62 mV.

First decision after the operating point
  The first decision after the operating point is not a real one, and the
  design-time offset bench's check at cycle 0 failed on the drawn
  comparator's schematic. Its checks start after the warm cycles, as the
  macro's three wake cycles do.

Chattering decisions at the default tolerance
  At reltol 1e-3 the decisions chattered at 0.1 mV steps at ss_low_cold.
  Both comparator benches set reltol 1e-4.

Driver contacts and edge bench
  Magic's li.5 rule failed where the li over the diffusion contacts ended
  flush with them; the li now runs 0.08 um past. The first edge bench ran
  500 ns at a 10 ps step over the whole extracted array, 7 min 41 s at tt;
  90 ns at a 100 ps step takes 84 s and moved the figure by under 0.05%.

Heaviest net by count is not the slowest
  The base net has 97 switch gates a driver, the most, but bank5 (96 on one
  driver) carries more drawn wiring, 89 fF against 62 fF a driver, and its
  rising edge is the slowest at every corner. The driver bench drives both
  nets and reports the slower.

Test modules shadowed by the benches
  A layout test that put benches/ on the import path ahead of the test
  packages made benches/logic.py and benches/model.py hide tests/logic and
  tests/model, and discovery failed. The head count test moved beside the
  model's tests, which load benches by path.

Scaler too large as a general multiplier
  The first scaled-code logic took N = 27.4 in tenths, with an offset and a
  slope table of 16 fraction bits, and becat_ctrl grew from 191 to 1188
  cells. With N taken as 27.5, the nearest half code, code(n) is
  28 + floor(25 (2c - 55) / (65 - n)): one table of 12 fraction bits, exact
  at every code and setting, and 693 cells in all.

Setting read between two values
  Each setting bit has its own two-flip-flop synchroniser, so a change that
  met a clock edge could be caught bit by bit across two edges; 15 to 16 then
  passed through 0 or 31 for one cycle, and legs and bank were set for it.
  After ready a setting is now applied only when both stages agree, which
  delays such a change by one edge, still within 0.4 us.

Background calibration out of step on the kit-cell netlist
  The 385 ohm crossing at tt with the logic as its kit-cell netlist in
  transistors runs its background calibration for 16 cycles instead of 10:
  at the eighth core edge the step counter goes from 7 to 1 and the search
  starts again, so the update lands at code 31 and does not cross 32. The
  wake-up calibration before it runs correctly (code 19 at 432 ohm), and
  the co-simulated RTL and the Icarus run of the same netlist count
  correctly. Three attempts failed alike: the drive-1 clock gates with
  ngspice's device bypass (16 cycles), without it (16 cycles), and drive-4
  clock gates without it (17 cycles; with bypass, that netlist's counter
  jumped from 0 to 15 at the first edge, so the crossing target now runs
  without bypass). The cause is not found; the item stands in
  signoff/pending and the crossing has no figure in that view.

Background current counted with its recovery as idle
  The first average background current counted the 80 ns recovery of the
  supply current after each calibration as idle current and read 25.3 uA at
  tt. The calibration's share now runs from its start edge to the last three
  idle cycles before recal falls, and the idle mean comes from those cycles.

One clock gate on 47 flip-flops in the flow
  The stock flow built its clock tree only from the input clock gate's net,
  so one dlclkp_1 drove the 47 gate registers at a 2 ns slew. The outputs of
  both clock gates are now tree roots too, and the final report's clock
  picture, which hung on a dummy load, runs without dummy loads.

35 ohm clamped at both extreme corners
  The signed-off array calibrated to codes 5 (ff_cold) to 55 (ss_hot), a
  spread of 50 codes, while code(30) = N + (c - N) x 50 / 35 stays inside 0
  to 63 only for c within 0.3N to 0.3N + 44.1. So 35 ohm clamped at code 0
  at ff_cold (-3.07%) and at 63 at ss_hot. The codes' distances from N
  shrink as the LSB grows: the bank's LSB is now 1.36 times the old one,
  both banks on 2.5 um poly so that the bank unit stays above 50 um, and the
  base is weaker so that N = 29 sits in the middle of the window. Row
  code_window holds every calibrated code and sample within 0.3N + 1 to
  0.3N + 43.

Silicon estimate one code from range_error
  The model's silicon estimate, with the poly contact heads and the
  schematic's nrd = nrs = 0.29/W, put the ss_hot code at 62. The drawn
  stack's diffusion is nrd = nrs = 0.045, so the estimate's central figure
  now takes that, and the 0.29/W figure stands beside it as the pessimistic
  bound; with the wider bank both lie within 3 to 60.

Gate pins on three edges of the array
  Single-stack gate nets left on metal2 at the edge where their stack sat,
  and multi-stack nets on metal3 lines at the left edge: 22 pins below, 14
  above and 8 on the left, which no row of drivers can face. A routing band
  under the lower edge now takes every gate net to a slot on one pitch, the
  upper edge's nets reaching it through a channel at the right-hand side.
  zq and vss_replica could be reached only at their strips' left end while
  their wiring was computed for a feed at the middle; their pins now sit at
  that end and the strips are sized for it.

Scaler exact only at a half-code N
  becat_code_scaler added N's half code into its rounding, so with N = 29.0
  (58 half codes) it rounded every half down; make ctrl-test failed with 43
  errors. The missing half is now in the sum, with 13 fraction bits and a
  bias of 1/260, exact for every 2N from 49 to 98.

Whole-macro runs spent their time on single fingers
  Magic extracts each switch finger as its own kit device, 1442 in the
  signed-off array, and each one carries the kit's BSIM4 model with its
  internal nodes. A calibration run took 86 s of CPU at tt alone, and CI
  312 CPU minutes on eight cores. The macro's benches now run the extracted array with each
  element's parallel fingers merged into one device with mult and m
  (``scripts/merge_parallel_devices.py``), which the kit's mismatch model
  draws as the mean of the fingers: the same tt run took 32 s with the same
  code, trace and r50.

Model and array searched on different thresholds
  The model bench's search of the extracted array kept a bit where zq lay
  above vdd/2, while the model decides on the comparator's offset and the
  reference's ratio from their block runs. At ff_cold and ff_hot the trial
  that the array kept lay 0.7 mV above vdd/2, under the model's 1.4 to 1.5
  mV offset, so the model calibrated one code lower, and model_agreement
  read 1.23 ohm at setting 0 although the two agreed within 0.01 ohm at any
  one code. The array's search now decides as the model does; the whole
  macro's calibration, with the drawn comparator, gives the same codes.
