# Magic LVS extraction of one GDS cell (flattened): writes {{out}}.
# Filled by uxio.signoff: {{gds}} {{cell}} {{out}} {{workdir}}
cd {{workdir}}
gds read {{gds}}
load {{cell}}
# Flatten so that devices and parasitics sit in one subckt named like the cell.
cellname rename {{cell}} {{cell}}_hier
flatten {{cell}}
load {{cell}}
port makeall
extract all
ext2spice lvs
ext2spice -o {{out}}
quit -noprompt
