Conhat datasheet
================

Conhat is a 1.25 GHz LC VCO hard macro on SKY130 for the clock synthesizer of a gigabit network PHY. A complementary cross-coupled nfet_01v8/pfet_01v8 pair drives a class-F3 tank, in which a resonator at f0 sits in series with two resonators at 3f0. The third harmonic flattens the tank voltage and steepens its zero crossings, which lowers the pair's impulse sensitivity. Fine tuning is by MOS varactors on VTUNE and coarse tuning by a 3-bit bank of MIM capacitors on CODE[2:0]. A PMOS tail with a filtered gate takes its current from a bias mirror fed by IREF. A buffer gives CKOUT at f0, a divide-by-2 gives CKDIV at f0/2, and a sequencer clocked by CLK50 runs power-down and wake-up.

The core (pair, tail, varactors, bank and 3f0 capacitors) is drawn. The coils are external to the drawn core and are supplied by the integrator. The bias, buffer, divider and sequencer are schematics in this revision.

Block diagram
-------------

::

   IREF -->[bias]--vbpr-->[tail: 2.8 Mohm / 30 pF gate filter with bypass, pfet tail]
             |                              | tail
             +--vvar--[400 kohm gate filters with bypass]   [cross-coupled pair]
                                            p |                     | n
   p --[L3/2 || 2*C3]-- a --[L1 || varactors, bank, C_ab]-- b --[L3/2 || 2*C3]-- n
   p, n -->[buffer]--> CKOUT -->[divide-by-2]--> CKDIV
   EN, CLK50 -->[sequencer]--> pd, buf_en, READY, filter_on

.. figure:: conhat_core_layout.png

   Drawn core (pair, tail, varactors, bank and 3f0 capacitors).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level or range
     - Load or source
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - shared with logic, see Supply noise
   * - IREF
     - in
     - 20 uA sunk into the macro, pin near 0.9 V
     - current source from VDD
   * - VTUNE
     - in
     - 0.2 to 1.4 V
     - 1 kohm source, see Integration
   * - CODE[2:0]
     - in
     - static CMOS levels, 000 gives the highest frequency
     - 1 kohm source
   * - EN
     - in
     - CMOS, asynchronous, high to run
     - sky130_fd_sc_hd__buf_1 driver
   * - CLK50
     - in
     - 50 MHz CMOS clock, may run in power-down
     - sky130_fd_sc_hd__inv_2 driver
   * - CKOUT
     - out
     - CMOS clock at f0, held low in power-down
     - sky130_fd_sc_hd__clkbuf_8 input and 20 fF
   * - CKDIV
     - out
     - CMOS clock at f0/2, held low in power-down
     - sky130_fd_sc_hd__clkbuf_8 input and 20 fF
   * - READY
     - out
     - high one CLK50 cycle after buf_en, when CKOUT is close to its final frequency: within 0.1% at tt and ff_hot, while at ss_cold READY and the 0.1% settling coincide within the resolution of the simulation (Power-up and wake-up)
     - 20 fF
   * - P, A, B, N
     - tank
     - coil connections of the drawn core
     - see Coils

The loads and sources in the last column are those of the benches, and the figures in this datasheet hold for them. The IREF pin voltage is 0.680 to 0.765 V over the corners (operating point of bench tune, whole signoff run of commit 5a1a23d).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage VDD
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Ambient temperature
     - -40
     - 27
     - 100
     - C
   * - Reference current IREF
     -
     - 20
     -
     - uA
   * - Tuning voltage VTUNE
     - 0.2
     -
     - 1.4
     - V
   * - CLK50 frequency
     -
     - 50
     -
     - MHz

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 100 C, resistors and capacitors low).

Power-up and wake-up
--------------------

EN must be held low while VDD rises and for at least one CLK50 cycle after VDD is valid. The sequencer's flops are reset only while EN is low, so EN high during the ramp leaves them in an unknown state. IREF must be present before EN rises.

The sequencer gates CLK50 with the raw EN, synchronises EN in two flops and then counts gated CLK50 rising edges. It lowers pd on the third edge, which releases the bias and the tail with the filter bypasses closed. buf_en rises on the 14th edge and enables the buffer and divider, READY rises on the 15th, and filter_on rises ten edges after READY and opens the bypasses of the tail and varactor gate filters. EN falling raises pd and lowers buf_en, READY and filter_on at once, and CKOUT and CKDIV are then held low.

The latest capture of EN is when EN rises just after a falling edge of CLK50, because the first gated rising edge comes half a period later. Every wake-up bench uses that phase (EN 0.3 ns after a falling edge), so READY rises 14.5 CLK50 periods after EN. EN captured at once brings every event forward by up to half a period, together with the tank's start.

.. list-table:: Wake-up at the latest EN phase, extracted core, whole signoff run of commit 5a1a23d (bench macro)
   :header-rows: 1

   * - Event, time from EN
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Tank at 90% of its final amplitude
     - 95.4
     - 108.5
     - 86.6
     - ns
   * - Tank frequency (p-n) within 0.1% of final
     - 189.2
     - 189.4
     - 223.6
     - ns
   * - buf_en rises
     - 270.2
     - 270.2
     - 270.2
     - ns
   * - CKOUT frequency within 0.1% of final
     - 285.7
     - 287.5
     - 284.0
     - ns
   * - READY rises
     - 290.2
     - 290.3
     - 290.2
     - ns
   * - filter_on rises
     - 490.8
     - 491.4
     - 490.8
     - ns

CKOUT is read from its first edge after buf_en, so its settling includes the buffer's start. At tt the tank runs about 0.07% above its final frequency until buf_en rises, and the buffer's load then pulls it down to its final frequency. Opening the filter bypasses at filter_on moves it by a further -0.03%. At tt and ff_hot READY follows the settled CKOUT by 4.51 and 6.17 ns. At ss_cold the bench reads CKOUT within 0.1% 2.74 ns before READY, and its last 4-cycle window before READY reads 0.07% below final (read from the CKOUT edges that the same run logs). An error of 0.03% in the simulated frequency moves that crossing past READY, and the final-state deck of the same bench read 0.09% low at 10 ps steps against 5 ps (failure log). At ss_cold READY and the 0.1% settling of CKOUT therefore coincide within the resolution of the simulation. "Final" is the frequency of a run of its own with the bypasses held closed. It lies 0.03 and 0.02% above the frequency at the end of the wake-up run, after filter_on, at tt and ss_cold, and 0.01% below it at ff_hot. The sequencer in these runs is the RTL in Icarus (through d_cosim) with kit output buffers.

.. figure:: conhat_wakeup.png

   Wake-up at tt from EN, extracted core (``signoff sim plots/conhat_plots.toml wake_wave`` at commit 5a1a23d, as ``make plots`` runs it, run build/plots/wake_tt, whose wake-up figures equal those of bench macro at tt in the whole signoff run of the same commit). The amplitude is half the p-n peak-to-peak in 1 ns bins, and the frequency error is that of each cycle of p-n, between rising zero crossings, against the final-state run. The dashed lines mark 90% of the final amplitude, plus and minus 0.1%, and the bench's own times to 90% amplitude and to CKOUT settling.

Electrical characteristics
--------------------------

The figures in the table below come from the whole signoff run of the macro configuration at commit 5a1a23d (table spec/table.md and the bench logs beside it). In every bench the core is the extraction of the drawn layout (capacitance only, fingers merged), and the coils, bias, buffer and divider are schematics. The sign-off table calls such a row "met on the schematic", because some block of the bench is a schematic. Ranges under mismatch are over the fixed-seed samples at tt.

.. list-table:: Electrical characteristics, whole signoff run of commit 5a1a23d
   :header-rows: 1

   * - Parameter
     - Conditions
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Unit
     - Netlist
   * - Phase noise at 1 MHz offset
     - near 1.25 GHz, ISF estimate
     - -120.22
     - -124.35
     - -115.72
     - at most -112
     - dBc/Hz
     - extracted core
   * - Phase noise at 1 MHz offset under mismatch
     - three samples
     - -120.62 to -120.12
     -
     -
     - at most -112
     - dBc/Hz
     - extracted core
   * - Lowest frequency reached
     - code 111, VTUNE 0.2 V, at CKDIV
     - 1159.1
     - 1144.0
     - 1170.1
     - at most 1200
     - MHz
     - extracted core
   * - Highest frequency reached
     - code 000, VTUNE 1.4 V, at CKDIV
     - 1342.5
     - 1370.3
     - 1312.4
     - at least 1300
     - MHz
     - extracted core
   * - Least overlap of adjacent codes
     - VTUNE 0.2 and 1.4 V
     - 11.4
     - 6.1
     - 12.3
     - at least 0
     - MHz
     - extracted core
   * - Frequency at mid-tune
     - code 011, VTUNE 0.8 V, at CKDIV
     - 1272.4
     - 1272.4
     - 1255.2
     - 1200 to 1300 at tt
     - MHz
     - extracted core
   * - Supply pushing, magnitude
     - code 011, VTUNE 0.8 V, 50 mV step, read once settled
     - 10.46
     - 16.52
     - 9.82
     - at most 25
     - MHz/V
     - extracted core
   * - Tank amplitude, half the p-n peak-to-peak
     - code 011, VTUNE 0.8 V
     - 0.943
     - 1.013
     - 0.859
     -
     - V
     - extracted core
   * - EN to 90% of final amplitude
     -
     - 95.4
     - 108.5
     - 86.6
     - at most 300
     - ns
     - extracted core, RTL sequencer
   * - EN to CKOUT within 0.1% of final
     -
     - 285.7
     - 287.5
     - 284.0
     - at most 300
     - ns
     - extracted core, RTL sequencer
   * - EN to CKOUT within 0.1% of final under mismatch
     - five samples
     - 285.8 to 286.8
     -
     -
     - at most 300
     - ns
     - extracted core, RTL sequencer
   * - READY after CKOUT has settled
     -
     - 4.51
     - 2.74
     - 6.17
     - at least 0
     - ns
     - extracted core, RTL sequencer
   * - READY after CKOUT has settled under mismatch
     - five samples
     - 3.41 to 4.42
     -
     -
     - at least 0
     - ns
     - extracted core, RTL sequencer
   * - Power from VDD while running
     - IREF excluded
     - 8.77
     - 7.35
     - 10.70
     - at most 13 at tt
     - mW
     - extracted core, RTL sequencer
   * - Supply current in power-down
     - CLK50 running, IREF excluded
     -
     -
     - 0.021
     - at most 2
     - uA
     - extracted core
   * - Start-up margin, pair conductance over tank loss
     - -40 C and 100 C
     -
     - 2.099 and 3.309
     -
     - at least 2
     -
     - extracted core
   * - Core area
     - bounding box of the drawn core
     - 82199
     -
     -
     - reported only
     - um2
     - drawn layout
   * - Model against transistors, frequency at mid-tune
     - code 011, VTUNE 0.8 V
     - 0.38
     - 0.49
     - 0.09
     - at most 1
     - %
     - model against extracted core
   * - Sequencer testbench around the model, failed checks
     - 17 EN rises
     - 0
     -
     -
     - 0
     -
     - RTL and model
   * - Sequencer reset test, outputs unknown after power-up
     - EN low while VDD rises
     - 0
     -
     -
     - 0
     -
     - kit-cell netlist
   * - Sequencer worst setup and hold slack
     - slow and fast Liberty, 5% derate
     - 8.11 and 0.17
     -
     -
     - at least 0
     - ns
     - routed sequencer
   * - Sequencer routing and antenna violations
     - stock OpenROAD flow
     - 0
     -
     -
     - 0
     -
     - routed sequencer

The mid-tune frequency, amplitude and power at ss_cold and ff_hot are printed by the same wake-up runs but are not held to a limit there. The bench reference (IREF) is excluded from the power figures.

Tuning
------

.. figure:: conhat_tune.png

   Frequency against VTUNE for every bank code at tt, ss_cold and ff_hot, read at CKDIV and doubled, in steps of 0.2 V, extracted core (``signoff sim plots/conhat_plots.toml tune_curve`` at commit 5a1a23d, as ``make plots`` runs it, runs build/plots/tune_tt, tune_ss_cold and tune_ff_hot). The dashed lines mark the band edges of 1.20 and 1.30 GHz.

Each code spans 36.0 to 52.7 MHz over VTUNE at tt, 42.8 to 56.4 MHz at ss_cold and 31.4 to 43.9 MHz at ff_hot. The varactor curve is flat below about 0.6 V (0 to 10 MHz/V between 0.2 and 0.4 V) and steepest between 0.6 and 1.0 V (40 to 98 MHz/V over 0.2 V steps). Code 100 runs 22 to 49 MHz below code 011, so the codes step down in order. The band edges of this sweep equal the sign-off rows of the same commit within 0.2 MHz.

The band covers 1.20 to 1.30 GHz with adjacent codes overlapping at every crossing of 1.62 and 1.98 V with -40 and 100 C for tt, ss and ff transistors, with the passives paired as in the sign-off corners (design notes, section Crossings). The bottom of the band sits highest with ff transistors at -40 C (1189.2 MHz at 1.62 V) and the top lowest with ff transistors at 100 C (1312.4 MHz at ff_hot). With ss transistors and low resistors and capacitors at -40 C the lowest frequency is 1201.5 MHz, so at that crossing of the passives the bottom of the band is not reached.

The gain at the operating point that the phase-noise estimate chooses near 1.25 GHz is given below.

.. list-table:: Operating point of the phase-noise estimate, extracted core, whole signoff run of commit 5a1a23d
   :header-rows: 1

   * - Corner
     - f0 (MHz)
     - Code
     - VTUNE (V)
     - VTUNE gain (MHz/V)
     - K_I (MHz/mA)
   * - tt
     - 1250.0
     - 100
     - 1.027
     - 53.7
     - -10.37
   * - ss_cold
     - 1248.2
     - 100
     - 1.147
     - 39.3
     - -4.81
   * - ff_hot
     - 1255.9
     - 011
     - 0.810
     - 80.7
     - -35.13

K_I is the frequency change with the tail current, from a step of the tail current.

Phase noise
-----------

The phase noise is an estimate, because ngspice has no periodic noise analysis. The impulse sensitivity function (ISF) of each tank node (p, n, a and b at 16 phases, the tail at 32) is measured from small charge injections in transient runs, and the tuning gain of every net that modulates a capacitance is measured from voltage steps. Each noise source's density comes from .noise at the operating point, at 1 MHz and at f0 to 5 f0. A thermal source adds Gamma_eff,rms squared times its density, and a flicker source adds Gamma_dc squared times its density. Sources on the tuning nets add as frequency noise, L = S_f / (2 f_m^2). The estimate runs at the code and VTUNE nearest 1.25 GHz at each corner. The method is described in the design notes (section Phase noise).

.. list-table:: Phase noise at 1 MHz offset by group, tt, extracted core, whole signoff run of commit 5a1a23d
   :header-rows: 1

   * - Group
     - Sources
     - dBc/Hz
   * - bias
     - reference diode, mirrors and filter resistors of the bias
     - -123.55
   * - pair
     - cross-coupled pair
     - -126.65
   * - tail
     - tail devices
     - -130.59
   * - coil
     - coil series resistance
     - -131.49
   * - varbias
     - vvar copy and varactor gate resistors
     - -132.32
   * - harness
     - bench resistors on VTUNE, CODE, the supply and the control pins
     - -132.35
   * - bank
     - bank switches and bias resistors
     - -137.73
   * - buffer
     - buffer input stages
     - -153.48
   * - total
     -
     - -120.22

The largest single sources at tt are the bias reference nfet diode (-125.19 dBc/Hz white and -129.53 dBc/Hz flicker, both through vvar and the varactor gates), each nfet of the pair (-132.83 and -132.90 dBc/Hz), the resistance of the 4.6 nH coil (-132.84 dBc/Hz), each tail pfet (-133.96 dBc/Hz) and the 1 kohm VTUNE source resistance of the bench (-134.60 dBc/Hz). By path, the tail current carries -130.37 dBc/Hz, vvar with the varactor gates -123.00 dBc/Hz and the rest -124.47 dBc/Hz. The estimate runs on code 100 near VTUNE 1.03 V at tt, above the steepest part of the varactor curve. The reference diode's share follows the gm of the nfet bias mirror, which is sized to keep the pushing within its limit at ss and 1.62 V (design notes, section Bias and filters).

.. figure:: conhat_pnoise.png

   Phase noise at tt from 10 kHz to 10 MHz by group, from the estimate at 1 MHz (pnoise report of the whole signoff run of commit 5a1a23d, extracted core). Each source's contribution at 1 MHz is extrapolated as 1/f^2 for a thermal source and 1/f^3 for a flicker source (a source with flicker density and no white density). The red point marks the limit of -112 dBc/Hz at 1 MHz.

Note that the extrapolation ignores the shape of the bias filters. Noise that reaches the varactor gates through their filters (about 414 kohm against 4.7 pF, a corner near 80 kHz) falls faster than 1/f^2 above that corner, so below 1 MHz its true level is higher than drawn, by roughly 18 dB at 100 kHz. This is most of the bias group, led by the reference diode. The curves therefore hold only at 1 MHz.

Model
-----

model/conhat_vco.sv is a real-number SystemVerilog model of the macro for system simulation. Its ports are those of the macro, with VTUNE and VDD as real inputs and the tank frequency, the tank amplitude and the settled frequency as real outputs. It contains the sequencer's own RTL, so pd, buf_en, READY and filter_on follow the product logic exactly, and CKOUT and CKDIV toggle at the modelled frequency with a seeded phase walk. It compiles in Icarus Verilog (``iverilog -g2012``) with rtl/conhat_seq.sv and an include directory that holds conhat_vco_params.svh. model/typical holds the parameters at tt, and bench model writes them for each corner.

The model solves the tank network from the port admittances of the extracted core, measured with the running waveform (fundamental and third harmonic), and the coils' series resistance. Frequency follows CODE, VTUNE and VDD, and the wake-up follows the sequencer's count, the measured settling of the tail current and vvar, and the tank's envelope equation. Phase noise at 1 MHz is an input to the walk, taken from the estimate's white and flicker parts at each corner.

.. list-table:: Model against the extracted core at code 011 and VTUNE 0.8 V, bench model in the whole signoff run of commit 5a1a23d
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Frequency, model
     - 1277.3
     - 1277.9
     - 1257.6
     - MHz
   * - Frequency, transistors
     - 1272.5
     - 1271.7
     - 1256.4
     - MHz
   * - Pushing, model and transistors
     - 11.6 and 10.5
     - 5.5 and 16.5
     - 10.3 and 9.8
     - MHz/V
   * - Amplitude, model and transistors
     - 0.99 and 0.93
     - 1.06 and 1.01
     - 0.89 and 0.86
     - V
   * - EN to READY, model
     - 289.7
     - 289.7
     - 289.7
     - ns

In the same runs the model's amplitude is 4 to 6% high, and its K_I (-18.3 to -33.5 MHz/mA at code 011 and VTUNE 0.8 V) differs from the transistors' (-4.8 to -35.1 MHz/mA in the phase-noise estimate near 1.25 GHz, whole signoff run of commit 5a1a23d, extracted core), so the model is meant for frequency, tuning, wake-up logic and READY timing, not for amplitude-dependent figures. The model's pushing is 3 times low at ss_cold. It comes from block drives of about 25 ns at each supply, while bench push reads the frequency after 300 ns and so also takes in what settles over the first 200 ns or so of running, such as the rise of vvar and the varactor gates while the tank swings; that part is not in the model and is most of the pushing at ss_cold. Bench push's figures are the ones to use for the supply.

Sequencer
---------

The sequencer (rtl/conhat_seq.sv) is synthesised to 23 sky130_fd_sc_hd cells with 11 flops. In the whole signoff run of commit 5a1a23d (bench flow, routed sequencer) it routes in the stock OpenROAD flow in an 80 x 80 um area with 8.11 ns of setup slack and 0.17 ns of hold slack over the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, 100 C) Liberty with a 5% derate, and no routing or antenna violation. EN is asynchronous and reaches every flop's reset within 10 ns. A reset test with the kit's Verilog models shows every output known once EN has been low while VDD rose and for one CLK50 cycle after. With EN high while VDD rises the flops hold unknown states, and the outputs stay unknown until EN falls.

Coils
-----

The tank takes three coils, which the integrator supplies. In simulation each coil is an inductance in series with a fixed resistance that gives Q = 8 at 1.25 GHz.

.. list-table::
   :header-rows: 1

   * - Coil
     - Between
     - L (nH)
     - Series R (ohm)
     - Q at 1.25 GHz
     - Q at 3.75 GHz
   * - L1
     - A and B
     - 4.6
     - 4.52
     - 8
     - 24
   * - L3/2, p side
     - P and A
     - 0.74
     - 0.727
     - 8
     - 24
   * - L3/2, n side
     - B and N
     - 0.74
     - 0.727
     - 8
     - 24

Because the series resistance is fixed, the model's Q grows in proportion to frequency, so it is 24 at 3f0 (3.75 GHz). The 3f0 impedance peak across p-n, and with it the ISF and K_I figures above, assume this. A coil whose Q at 3.75 GHz falls below 24 lowers the 3f0 peak and has not been simulated. The coil values allow for the drawn wiring's capacitance on the tank nets (about 4.9 pF), so any capacitance that the coils and their connections add lowers the band.

Integration
-----------

The integrator must supply:

- the three coils above, with at least the Q given at 1.25 GHz and at 3.75 GHz,
- IREF of 20 uA sunk into the macro, settled before EN rises,
- VTUNE from a source of 1 kohm or less, whose thermal noise (4.1 nV/rtHz) adds -134.60 dBc/Hz at tt, while any other noise on VTUNE at 1 MHz adds through the VTUNE gain above,
- CODE[2:0] held static in operation, from clean levels, because the bank switches turn noise on CODE into frequency noise (the 1 kohm source of CODE2 alone adds -137.28 dBc/Hz at tt),
- CLK50 at 50 MHz whenever EN is high, with EN low while VDD rises and for one CLK50 cycle after,
- loads on CKOUT and CKDIV no larger than one sky130_fd_sc_hd__clkbuf_8 input and 20 fF.

Supply noise
------------

The rail is shared with switching logic, and its noise at 1 MHz adds to the phase noise at 1 MHz offset through the supply pushing. A rail noise density v_n at offset f_m modulates the frequency with a density of K_push v_n, which is narrowband FM:

.. math::

   L(f_m) = \left( \frac{K_{push} \, v_n}{\sqrt{2} \, f_m} \right)^2

The budget is the difference, as powers, between the limit of -112 dBc/Hz and the estimate without rail noise. The estimate's own supply is an ideal source through 0.1 ohm.

.. list-table:: Allowed rail noise density at 1 MHz, whole signoff run of commit 5a1a23d (estimate and bench push) and make crossings at the same commit (run build/crossings/push), extracted core
   :header-rows: 1

   * - Case
     - Estimate (dBc/Hz)
     - Budget (dBc/Hz)
     - K_push (MHz/V)
     - Rail density (nV/rtHz)
   * - tt
     - -120.22
     - -112.71
     - 10.46
     - 313
   * - ss_cold
     - -124.35
     - -112.26
     - 16.52
     - 209
   * - ff_hot
     - -115.72
     - -114.40
     - 9.82
     - 274
   * - worst estimate with the worst pushing of the sign-off corners
     - -115.72
     - -114.40
     - 16.52
     - 163
   * - worst estimate with the worst pushing of the crossings
     - -115.72
     - -114.40
     - 22.25
     - 121

The rail noise at 1 MHz offset must therefore stay below 121 nV/rtHz to hold -112 dBc/Hz at every corner and crossing. The last row takes the pushing with ss transistors at 1.62 V and 100 C, the worst of make crossings, with the worst estimate of the sign-off corners, because the estimate has not been run at the crossings. The pushing is the static figure of bench push (a 50 mV step at code 011 and VTUNE 0.8 V, bias filter bypasses closed, the frequency read from 300 to about 380 ns of each run, once vvar has settled), taken to hold at 1 MHz. The rail noise is taken to be uncorrelated with the circuit's own noise.
