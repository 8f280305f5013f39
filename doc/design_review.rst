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
     - L1 of 6.8 nH (port resistance near 320 ohm), pair of 500 um nfet and 1000 um pfet. Found in design: with the drawn core's wiring the margin fell to 2.07, and the pair now has fingers of 7 um (nfet) and 4.5 um (pfet), which carry more current near threshold.
     - Bench startup at ss_cold, -40 and 100 C, every code at VTUNE 0.2 and 1.4 V (lowest ratio 2.099 at -40 C, code 111, VTUNE 0.2 V, whole signoff run at commit 5a1a23d, extracted core). Bench tune at every corner.
   * - R2
     - With the tail in triode at ss_cold, vdd moves the tank's common mode, and varactor gates on a and b turn that into 12 to 20 MHz/V of pushing.
     - fatal
     - Varactors AC-coupled through MIM, gates and bank off-state biased from vvar. Found in design: the tail current and vvar also followed vdd through the nfet mirror's channel-length modulation and, at ss and 1.62 V, its closeness to triode (see the failure log), so the mirror is L = 3 um at W/L = 130.
     - Bench push at every corner, and at every crossing of make crossings (at most 22.25 MHz/V, commit 5a1a23d, extracted core).
   * - R3
     - The tail's gate capacitance sets the filter's time constant, and a 20 uA diode slews it too slowly for the wake-up with slow passives.
     - serious
     - A 200 uA pfet diode, a reference kept biased in power-down, a 1 kohm tail gate filter, a low-impedance vvar, settling judged on the frequency at CKOUT. The count was raised to 14 CLK50 edges, because the frequency settles about 256 ns after EN at tt.
     - Bench macro at every corner and 5 mismatch samples (ready_margin_ns). The crossing with tt or ff transistors, res and cap high at 100 C has not been run.
   * - R4
     - No row reads READY, and a divided ratio of 2 holds for any toggling divider, so a short count or a stuck READY would pass.
     - serious
     - main_corners and main_mismatch read macro.ready_margin_ns; tune reads its frequencies at CKDIV.
     - Benches macro and tune. The planted fault tests/faults/wake_count_short.patch halves the count (7 edges for 14) and fails main_corners and sequencer_bench in CI. A count one or two edges short still meets main_corners, because the frequency at CKOUT settles on the buffer's own step after buf_en (failure log).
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
     - The core is drawn with 5 um fingers, and layout/merge_fingers.tcl merges each transistor's fingers into one kit device with nf for simulation (configuration conhat). The CI time is in the README.
   * - R10
     - Extracted metal, coil resistance and the placement of the 3f0 reactance each move the frequency by about 1%, beyond what sub-block benches see.
     - serious
     - The model takes the core's port admittances at the simulated amplitude and solves the network exactly.
     - Bench model at every corner (model_frequency, at most 1%), on the extracted core with the third harmonic found by harmonic balance. The network solve is tested on a three-element network with an exact root (tests/model/run.tcl).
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
     - Bench seq: the reset test ramps VPWR with EN low on the kit-cell netlist and fails on any unknown output after the power-up sequence (sequencer_reset). With EN high during the ramp the outputs stay unknown until EN falls, which the port table's rule excludes.
   * - C4
     - With the buffer cut from vdd, CKOUT floats in power-down, and at -40 C leakage can take milliseconds to bring it to a valid level.
     - serious
     - An nfet holds CKOUT low whenever buf_en is low.
     - Buffer block check at -40 C after a running-to-power-down transition. Bench pdown prints ckout_max at ff_hot.

Second review
-------------

Findings S1 to S15 come from a second review, of the first cut against the plan. Its S9 to S13 come from a reviewer who read the specification, the revised plan and the first cut's netlists by hand calculation, with no simulation. S11 was withdrawn by the review itself.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The frequency moved -73 MHz/mA with the tail current and about 35 MHz/V with each varactor gate, so the unfiltered bias chain set the phase noise through two paths.
     - fatal
     - Two-speed filters on the tail gate and on the varactor gates, and a class-F3 peak placed at the running third harmonic, which brought K_I to about -7 MHz/mA at tt.
     - Bench pnoise prints K_I from a tail-current step and from the tail ISF, the varactor gates' gains and the breakdown by path at every corner and mismatch sample. Benches peak and bypass print K_I from a tail-current step and bench admittance each block's capacitance against amplitude; signoff runs none of the three, since no row uses them, and make runs them at tt. Bench model drives the extracted core's ports at every corner and prints the model's K_I and vvar gain beside its frequency.
   * - S2
     - A tail filter that settles within the wake-up cannot filter at 1 MHz.
     - serious
     - A 2.8 Mohm res_high_po and 16 pF of cap_mim_m3_1 on the tail gate, bypassed by a transmission gate until the sequencer's filter_on rises ten CLK50 cycles after READY.
     - Bench macro at every corner and mismatch sample (ready_margin_ns, with "final" from a closed-bypass run that draws the same mismatch), bench bypass (shift_ppm), bench pnoise's breakdown.
   * - S3
     - The pair's capacitance shunted the 3f0 halves, so p-n had no peak at 3f0.
     - serious
     - 3f0 halves of 0.74 nH with 0.8 pF, tuned together with a fixed 0.4 pF across a-b and the drawn core's wiring.
     - Bench peak (peak_found, f3_ratio, z3_ohm), run by make at tt and by hand at the other corners, since signoff runs only benches that a row uses. pnoise's h3_ratio and h3_phase_deg at every corner. The plain-LC comparison (make plain-lc, one run at tt on the extracted core, figures in the design notes) shows K_I cut by four and the total 0.7 dB worse than the plain tank.
   * - S4
     - Pushing was read while the amplitude still settled.
     - serious
     - Bench push reads its frequencies over 100 cycles from 300 ns of a 400 ns run (L4).
     - Bench push at every corner, printing the amplitude and the frequency's drift over the last 100 ns.
   * - S5
     - The estimator ran injections in parallel, interpolated the ISF linearly and stopped on an unnamed error.
     - serious
     - Injection runs one after another on one thread, the ISF as its Fourier series, an error that names the net, and the main procedure in named steps.
     - The measurement tests (tests/pnoise), and the CI time in the README.
   * - S6
     - Phase noise was not taken at 1.25 GHz.
     - minor
     - A search of the code and VTUNE nearest 1.25 GHz from a small-signal map and up to three short transients.
     - Bench pnoise prints f0_mhz, code and vtune_v at every corner.
   * - S7
     - The wake-up figure read the sequencer's count, not the tank.
     - minor
     - Bench macro also prints the tank's own settling from v(p)-v(n).
     - Bench macro at every corner (tank_settle_ns).
   * - S8
     - The band margin at ff_hot was small before extraction.
     - serious
     - The band is judged on the extracted core.
     - Bench tune at every corner on the extracted core (configuration conhat).
   * - S9
     - The tail filter's noise, leakage and wake-up slewing bind together.
     - fatal
     - No pull-up on the filtered node, R C^2 near 2.5e-15 ohm F^2, 30 pF slewed by the 520 uA diode through the closed bypass.
     - Bench bypass (the operating points with the bypass open and closed, shift_ppm), run by make at tt and by hand at ff_hot, bench macro and bench pnoise at every corner.
   * - S10
     - A narrower pair raises K_I.
     - serious
     - K_I is lowered through the 3f0 peak, with 10.6 um 3f0 capacitors: bench peak reads -5.4 MHz/mA at tt and -24.2 MHz/mA at ff_hot, where the running third harmonic lies 2.8% above the peak (commit 55057da).
     - Benches admittance and peak (run by make at tt), bench pnoise's K_I at every corner, bench model's port admittances of the extracted core at every corner, bench startup at ss_cold at -40 and 100 C.
   * - S11
     - Withdrawn: read from a misquoted breakdown.
     - none
     - none
     - none
   * - S12
     - The wake-up was measured at the earliest EN phase only.
     - serious
     - EN rises in bench macro at the phase that the synchroniser captures last (see the design notes).
     - Bench macro at every corner and mismatch sample.
   * - S13
     - Wide fingers hide the gate resistance, which the models leave out.
     - serious
     - Pair fingers of 7 um (nfet) and 4.5 um (pfet), contacted at both ends, with a finger-merged extraction for simulation.
     - Configuration conhat_core (DRC, LVS and start-up on the extraction), and ``make rc``, the RC extraction of p, n and tail, outside CI. On it the start-up margin at ss_cold and -40 C is 1.799 (commit 5a1a23d), against 2.099 capacitance-only, and the miss stands on the pending list; on the earlier 5 um fingers three recorded layout attempts reached at most 1.908 (design notes and failure log).
   * - S14
     - The estimate's tail gain was 6% low.
     - minor
     - The tail takes 32 phases and the ISF its Fourier series, and K_I from the estimator's own step is printed beside K_I from Gamma_dc.
     - Bench pnoise (ki_ratio, a warning outside 3%) at every corner and sample. In the CI run of commit 461bbd3 the two agreed within 3.5% except at ss_cold, where the tail ISF read 0.71 of the step (see the design notes).
   * - S15
     - The tuning gains were ill-conditioned on filtered nodes.
     - serious
     - Each net is stepped up and then down alone, with a charge that settles it at once, and its gain is read between the two levels. The halves of a pair are compared, and the vvar path is stepped as a whole in a run of its own. The transients open the filter bypasses at 60 ns, so the varactor gates start at vvar.
     - The measurement tests with a symmetric pair of coupled RC nodes and with a bent tuning law, a joined gate and an off-state plate, and bench pnoise (tuning_pair_mismatch_pct, vvar_path_ratio, a failing check outside 10%) at every corner and sample.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The sign-off corners pair ff with 100 C only, and at -40 C the band's bottom sat at 1222 MHz.
     - minor
     - Pair fingers of 7 and 4.5 um, which raise the start-up margin, and a larger bit 2.
     - Bench tune at every crossing in make crossings.
   * - L2
     - The port tables said READY rises once CKOUT is within 0.1%; at ss_cold the two coincide within the simulation's resolution.
     - minor
     - The tables and the datasheet now say so.
     - Bench macro's READY margin rows.
   * - L3
     - The pair's nfets were nfet_01v8_lvt, which the specification does not name.
     - minor
     - nfet_01v8 again; L1's fix keeps the band.
     - make pair-devices, in make test, reads the schematic, the merged netlist and the extraction.
   * - L4
     - Bench push read before vvar settled; settled, it read 25.81 MHz/V at ss, 1.62 V, 100 C.
     - minor
     - Read from 300 ns of 400 ns; the nfet bias mirror at W/L = 130, clear of triode.
     - Bench push at every corner and crossing.
