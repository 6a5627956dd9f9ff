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
