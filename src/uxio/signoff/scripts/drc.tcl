# Magic full DRC of one GDS cell: prints "@@drc <count>" and one "@@why" line per rule.
# Filled by uxio.signoff: {{gds}} {{cell}}
gds read {{gds}}
load {{cell}}
select top cell
drc style drc(full)
drc check
drc catchup
set total 0
foreach {why boxes} [drc listall why] {
    set n [llength $boxes]
    incr total $n
    puts "@@why $n $why"
}
puts "@@drc $total"
quit -noprompt
