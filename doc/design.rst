Design notes
============

This is the first cut of Conhat on transistor schematics. It follows the plan in its blocks, tank and sequence, and departs from it where the simulations required. Every figure here is from the schematic at the typical corner unless stated.

Tank and pair
-------------
L1 is 6.8 nH (Q = 8 at 1.25 GHz, series resistance 6.7 ohm), and each 3f0 half is 0.36 nH with 5 pF of cap_mim_m3_1 across it. The pair is 500 um of nfet_01v8 and 1000 um of pfet_01v8 at L = 0.15 um, with the pfet wells on the tail node. The tail carries 2.1 mA, which keeps the tank current limited at typical with about 2.2 V peak to peak between p and n.

Tuning
------
Each varactor side is six kit varactors of ``w=5 l=0.5``, ``vm=9``, with the wells on VTUNE and the gates coupled through 2.5 pF and biased from vvar through 6 kohm. vvar is 1.17 V, which centres the C-V transition at mid-tune. The bank has 1-2-4 pairs of cap_mim_m3_1 with centre nfet switches of 40, 80 and 160 um. An off bit's nodes are biased at vvar through 5 kohm from an inverter supplied from vvar, an on bit's nodes at vss.

Bias and filters
----------------
IREF feeds an nfet diode at L = 4 um, filtered by 500 kohm and 10 pF, which is copied ten times at L = 4 um into a 200 uA pfet diode (vbpr). IREF keeps the filter charged in power-down, so it costs no wake-up time, but IREF must be applied about 25 us before the first EN. The tail copies the pfet diode 10.6 times through a 1 kohm gate resistor, which with the tail's own 14 pF of gate forms the gate filter. The specification asks for a res_high_po and MIM filter; the MIM was left out because the 200 uA diode must slew it at every wake-up, and this stands on the pending list. vvar is 400 uA into 2.9 kohm, a low source resistance that recharges the varactor gates and bank nodes within the wake-up.

The frequency moves about 60 to 130 MHz/mA with the tail current and about 150 MHz/V with vvar, much more than the plan assumed. Most of the current sensitivity is the pair's own large-signal capacitance. It sets the accuracy to which the bias must settle in the wake-up, the supply pushing and the bias noise at 1 MHz. Filtering the tail gate and vvar with switched 1 Mohm resistors once buf_en rises was tried and removed, because gate leakage and unsettled charge then drifted the frequency by more than 0.1% after READY at ff_hot (see the failure log).

Wake-up
-------
The sequencer counts 14 gated CLK50 edges from EN to buf_en (about 266 ns) and raises READY one cycle later (about 284 ns). The count is two cycles longer than planned because the tank frequency settles to 0.1% about 256 ns after EN.

Changes to the plan's ports
---------------------------
.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Reason
   * - conhat_tail
     - tail vbpr pd vdd vss
     - the pd pull-up needs pd inverted
   * - conhat_varactor
     - a b vvar vtune vss
     - the varactors' and resistors' substrate terminal

The bench macro is a Tcl command (measure/macro.tcl) and not a plain deck, because d_cosim can run its Icarus image only once in an ngspice process, so the .noise pass that sizes the start current runs in a process of its own.

Open points
-----------
The 3f0 resonators give no impedance peak at 3f0, because the pair's capacitance across p-n shunts them (see the failure log), so the class-F3 waveform shaping is weak in this cut.
