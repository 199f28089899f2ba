# Magic LVS extraction of one GDS cell (subcells flattened): writes {{out}}.
# Filled by uxio.signoff: {{gds}} {{cell}} {{out}} {{workdir}}
cd {{workdir}}
gds flatglob *
gds read {{gds}}
load {{cell}}
port makeall
extract all
ext2spice lvs
ext2spice -o {{out}}
quit -noprompt
