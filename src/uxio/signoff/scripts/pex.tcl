# Magic RC extraction of one GDS cell to an ngspice netlist {{out}}.
# Filled by uxio.signoff: {{gds}} {{cell}} {{out}} {{workdir}}
cd {{workdir}}
gds read {{gds}}
load {{cell}}
# Flatten so that devices and parasitics sit in one subckt named like the cell.
cellname rename {{cell}} {{cell}}_hier
flatten {{cell}}
load {{cell}}
port makeall
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o {{out}}
quit -noprompt
