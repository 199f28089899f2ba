# Magic C-only extraction of one GDS cell (flattened, no resistance): writes {{out}}, the
# per-net reference that the RC netlist's capacitance is checked against.
# Filled by uxio.signoff: {{gds}} {{cell}} {{out}} {{workdir}}
cd {{workdir}}
gds read {{gds}}
load {{cell}}
cellname rename {{cell}} {{cell}}_hier
flatten {{cell}}
load {{cell}}
port makeall
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {{out}}
quit -noprompt
