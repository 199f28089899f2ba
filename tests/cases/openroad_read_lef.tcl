# Read the standard-cell technology LEF, then a macro LEF (paths from the environment), and
# list the macro's pins as OpenROAD's database holds them.
read_lef $::env(TECH_LEF)
read_lef $::env(MACRO_LEF)
set master [[ord::get_db] findMaster $::env(MACRO)]
foreach mt [$master getMTerms] {
    puts "@@pin [$mt getName] [$mt getIoType] [$mt getSigType]"
}
puts "@@size [ord::dbu_to_microns [$master getWidth]] [ord::dbu_to_microns [$master getHeight]]"
