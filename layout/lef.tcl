# LEF abstract of the macro from build/layout/dorbias.gds into build/lef/dorbias.lef, run by make lef
drc off
gds readonly true
gds read build/layout/dorbias.gds
if {[cellname list exists dorbias] eq 0} {
    puts stderr "lef.tcl: build/layout/dorbias.gds has no cell dorbias"
    quit -noprompt
}
load dorbias
select top cell

# every signal pin, and the supplies as power and ground
set ports {}
for {set index [port first]} {$index != -1} {set index [port $index next]} {
    lappend ports [port $index name]
}
foreach name {vdd vss pd trim4 trim3 trim2 trim1 trim0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1} {
    if {[lsearch -exact $ports $name] < 0} {
        puts stderr "lef.tcl: no port $name in dorbias"
        quit -noprompt
    }
}
port vdd use power
port vss use ground

file mkdir build/lef
lef write build/lef/dorbias.lef -hide
puts "lef.tcl: wrote build/lef/dorbias.lef"
quit -noprompt
