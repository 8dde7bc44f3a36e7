# ----------------------------------------------------------------------------
# build.tcl   GDS and LEF of one cell from its layout
# ----------------------------------------------------------------------------

set cell $env(CELL)
set root [pwd]
set mag  [file join $root cells $cell $cell.mag]
if {![file readable $mag]} {
    puts stderr "build.tcl: no layout $mag"
    quit -noprompt
    exit 1
}

file mkdir [file join $root build gds] [file join $root build lef]
load $mag
select top cell

# gds
gds write [file join $root build gds $cell.gds]

# lef
lef write [file join $root build lef $cell.lef] -pinonly
quit -noprompt
