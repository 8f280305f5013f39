Design review
=============

Findings R1 to R12 come from a design review of the plan, made before design work from the requirements and the plan alone, by hand calculation and without circuit simulation. Cases C1 to C4 come from a second reading of the plan and the specification. Each row gives the failing case found, its severity, the fix and what covers it now. A case that no run covers yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, 1.62 V, -40 C the pair starts in moderate inversion; on a 226 ohm tank the start-up margin is 1.5, and widening the pair to reach 2 leaves too little capacitance for the top of the band.
     - fatal
     - L1 of 6.8 nH (port resistance near 320 ohm), pair of 500 um nfet and 1000 um pfet.
     - Bench startup at ss_cold, -40 and 100 C, every code at VTUNE 0.2 and 1.4 V (lowest ratio 2.35 at -40 C, code 111, VTUNE 0.2 V, run conhat, schematic). Bench tune at every corner.
   * - R2
     - With the tail in triode at ss_cold, vdd moves the tank's common mode, and varactor gates on a and b turn that into 12 to 20 MHz/V of pushing.
     - fatal
     - Varactors AC-coupled through MIM, gates and bank off-state biased from vvar. Found in design: the tail current and vvar also followed vdd through the mirror's channel-length modulation (see the failure log), so the mirror is L = 4 um.
     - Bench push at every corner. The tt, 1.62 V, -40 C crossing has not been run.
   * - R3
     - The tail's gate capacitance sets the filter's time constant, and a 20 uA diode slews it too slowly for the wake-up with slow passives.
     - serious
     - A 200 uA pfet diode, a reference kept biased in power-down, a 1 kohm tail gate filter, a low-impedance vvar, settling judged on the frequency at CKOUT. The count was raised to 14 CLK50 edges, because the frequency settles about 256 ns after EN at tt.
     - Bench macro at every corner and 5 mismatch samples (ready_margin_ns). The crossing with tt or ff transistors, res and cap high at 100 C has not been run.
   * - R4
     - No row reads READY, and a divided ratio of 2 holds for any toggling divider, so a short count or a stuck READY would pass.
     - serious
     - main_corners and main_mismatch read macro.ready_margin_ns; tune reads its frequencies at CKDIV.
     - Benches macro and tune. The planted fault that shortens the count is not written yet (pending).
   * - R5
     - CLK50 runs in power-down, and free-running flops and a latch clock gate leave no margin under 2 uA.
     - serious
     - An and2 on the raw EN gates CLK50, and the state machine is held in reset.
     - Bench pdown at ff_hot, CLK50 at 50 MHz with 100 ps edges, 20 cycles averaged, sequencer as its kit cells.
   * - R6
     - A 20 uA diode mirrored about 210 times puts the diode's noise into the tail at 1 MHz.
     - serious
     - A 200 uA pfet diode with a tail ratio of 10.6, and the reference filtered at 32 kHz. Found in design: the frequency moves about 100 MHz/mA with the tail current, so the pfet diode, the nfet mirror and the 1 kohm tail filter still reach the frequency unfiltered at 1 MHz (see the failure log).
     - Bench pnoise, per-source breakdown at every corner.
   * - R7
     - With an unknown start phase and a period error, all 16 injections can land at one phase and give a Gamma near 0.
     - serious
     - Injections timed from an injection-free first pass at the same corner and seed, each injection's phase read back, a phase gap over 1.5/16 of a cycle fails the run.
     - Measurement tests: a record with every injection at one phase fails, and the reversed record gives the same Gamma_rms.
   * - R8
     - Series losses sit at inner nodes with no measured ISF, and charging 4kT/R1 at a-b is 18 dB too large.
     - serious
     - ISFs at p, n, a, b and tail; series sources as Norton currents of their branch; gate-side sources through the tail's gm; mapping by terminal nets.
     - Measurement test with one loss as a parallel resistor and as a coil's series resistance.
   * - R9
     - Extracting every finger gives 570 to 750 devices and CI of about 145 minutes on 2 cores.
     - serious
     - Wide fingers, and a finger-merged extraction if needed.
     - Not covered yet: the core is not drawn. The schematic CI run is timed in the README.
   * - R10
     - Extracted metal, coil resistance and the placement of the 3f0 reactance each move the frequency by about 1%, beyond what sub-block benches see.
     - serious
     - The model takes the core's port admittances at the simulated amplitude and solves the network exactly.
     - Not covered yet: the model is not built (pending).
   * - R11
     - A bias_en output from the sequencer joined to a pd input of the core would hold the core off while enabled.
     - minor, fatal if built
     - The sequencer outputs pd, buf_en and ready, with the polarity stated in the port table.
     - Benches macro and pdown at tt.
   * - R12
     - MIM capacitance and res_high_po spreads were misread, and the all-MIM 3f0 halves move the 3f0 peak by up to 5%.
     - minor
     - The kit's spreads are used, and pnoise prints the third harmonic's magnitude and phase.
     - Bench pnoise at every corner.
   * - C1
     - Noise on the varactor gates and bank bias (bias resistors, vvar) modulates the frequency at the full tuning gain but touches no injection node, so the estimate could pass while the oscillator misses -112 dBc/Hz.
     - serious
     - The measurement adds the .noise voltage at the varactor gates and bank bias times the measured tuning sensitivity as FM noise, and fails on any unmapped source.
     - Bench pnoise (pn_varbias_dbc and pn_bank_dbc in its breakdown).
   * - C2
     - Start-up margin was only planned at the middle code, while coil loss rises 27% at the lowest frequency and the bank switches add loss.
     - serious
     - Bench startup evaluates every code at VTUNE 0.2 and 1.4 V, each at its own small-signal resonance, and reports the lowest ratio.
     - Bench startup (the worst setting is code 111 at VTUNE 0.2 V).
   * - C3
     - With EN high as VDD rises, the flops start in arbitrary states with no reset, so READY can rise at once or pd can stay high.
     - serious
     - EN must be held low for at least one CLK50 cycle after VDD is valid (port table). Every unused state of the state machine falls to power-down and restarts the count.
     - Not covered yet: the sequencer's reset test in Icarus is not built (pending).
   * - C4
     - With the buffer cut from vdd, CKOUT floats in power-down, and at -40 C leakage can take milliseconds to bring it to a valid level.
     - serious
     - An nfet holds CKOUT low whenever buf_en is low.
     - Buffer block check at -40 C after a running-to-power-down transition. Bench pdown prints ckout_max at ff_hot.
