# Conhat

Conhat is a 1.25 GHz LC VCO hard macro on SKY130 for the clock synthesizer of a gigabit network PHY. A complementary cross-coupled nfet_01v8/pfet_01v8 pair drives a class-F3 tank, in which a resonator at f0 sits in series with two resonators at 3f0. Fine tuning is by MOS varactors (VTUNE 0.2 to 1.4 V) and coarse tuning by a 3-bit bank of cap_mim_m3_1 capacitors. A PMOS tail with a filtered gate takes its current from a bias mirror fed by a 20 uA reference. A buffer gives CKOUT at f0, a divide-by-2 gives CKDIV, and a sequencer clocked at 50 MHz runs power-down and wake-up. The macro runs from 1.62 to 1.98 V over -40 to 100 C.

This is the first cut. Every block is a transistor schematic. The core is not drawn yet, so every figure below comes from the schematic, and none from an extracted layout. The phase-noise figure is an estimate from an ISF measurement and .noise densities, because ngspice has no periodic noise analysis.

## Block diagram

```
 IREF -->[conhat_bias]--vbpr-->[conhat_tail: 1 kohm gate filter, pd pull-up, pfet tail]
              |                                | tail
              +--vvar                  [conhat_pair: cross-coupled nfet/pfet]
                                          p |                       | n
  p --[L3/2 || 2*C3]-- a --[L1 || varactors, bank]-- b --[L3/2 || 2*C3]-- n
  p, n -->[conhat_buffer]--> CKOUT -->[conhat_div2]--> CKDIV
  EN, CLK50 -->[conhat_seq]--> pd, buf_en, READY
```

The pair, tail, varactors, bank and 3f0 capacitors form conhat_core, the leaf that will be drawn. The coils (conhat_coil, series L and R with Q = 8 at 1.25 GHz) stay outside it.

## Ports

| Port | Direction | Range, polarity or load |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | in | 20 uA sunk into the macro |
| VTUNE | in | 0.2 to 1.4 V |
| CODE[2:0] | in | static CMOS levels, 000 gives the highest frequency |
| EN | in | asynchronous, high to run; must be held low for at least one CLK50 cycle after VDD is valid |
| CLK50 | in | 50 MHz CMOS clock, may run in power-down |
| CKOUT, CKDIV | out | CMOS clocks at f0 and f0/2, each for a sky130_fd_sc_hd__clkbuf_8 input and 20 fF; held low in power-down |
| READY | out | high once CKOUT is within 0.1% of its final frequency |

## Results

RESULTS_TABLE

## Use

`make` runs every bench once at the typical corner through `signoff sim`. `make test` runs the measurement's tests and the sequencer's netlist check, then `signoff run` on every configuration in signoff/, then prints the pending list (signoff/pending). CI runs `.ci/run`, which checks the tools and calls `make test`.

The sign-off tool `signoff` is required. It runs the benches at the corners, holds each figure to the specification's limits and ends with one line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is the state of this first cut.

Other tools used: ngspice with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, tclsh with tcllib, and the sky130A PDK under $PDK_ROOT.

CI_TIME
