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

# every port with its direction and use
set inputs {pd trim4 trim3 trim2 trim1 trim0 tap_isnk0 tap_isnk1 tap_isnk2 tap_isnk3 tap_isrc0 tap_isrc1}
set outputs {isnk0 isnk1 isnk2 isnk3 isrc0 isrc1}
set ports {}
for {set index [port first]} {$index != -1} {set index [port $index next]} {
    lappend ports [port $index name]
}
foreach name [concat {vdd vss tap} $inputs $outputs] {
    if {[lsearch -exact $ports $name] < 0} {
        puts stderr "lef.tcl: no port $name in dorbias"
        quit -noprompt
    }
}
if {[llength $ports] != 21} {
    puts stderr "lef.tcl: dorbias has [llength $ports] ports, not 21: $ports"
    quit -noprompt
}

foreach name $inputs {
    port $name class input
    port $name use signal
}
foreach name $outputs {
    port $name class output
    port $name use analog
}
port tap class inout
port tap use analog
port vdd class inout
port vdd use power
port vss class inout
port vss use ground

file mkdir build/lef
lef write build/lef/dorbias.lef -hide
puts "lef.tcl: wrote build/lef/dorbias.lef"
quit -noprompt
