# resistance of p, n and tail from the drawn core, run from build/rc
# Magic's extresist crashes on the whole core (the varactors), so it is kept
# to these three nets and every other net stays capacitance-only.

crashbackups stop
drc off
gds read ../layout/conhat_core.gds
load conhat_core
select top cell
flatten conhat_core_flat
load conhat_core_flat
select top cell
expand

extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
port makeall
extract all

# every piece kept, since rc/splice.py reduces the network itself
extresist simplify off
extresist threshold 0
extresist tolerance 1e-6
foreach net {p n tail} {
    extresist include $net
}
extresist all
ext2spice extresist on
ext2spice -o conhat_core_flat.spice

quit -noprompt
